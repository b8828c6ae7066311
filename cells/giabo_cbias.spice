* giabo_cbias: wide-swing cascode bias lines from the core current

.subckt giabo_cbias VDD VSS VGN VGP VCN VCP VCS VCQ

* half copy of the core NMOS, 5 uA
xn1 VCP VGN s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60

* vcp, an LVT diode at about one and a half times the output mirrors' current density
* Its gate drive is a cascode's plus a mirror's saturation voltage, and follows both over corners.
* At 8.2 um it holds the PMOS mirrors' drains where the sink's feed cascode keeps 50 mV at ff, 110 C, 1.62 V.
xpd VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.2 l=11 nf=1 ad=2.38 as=2.38 pd=17.0 ps=17.0

* vcn for the core and bank cascodes, and vcs below it for the sink's, whose drains sit at the 0.7 V pins
* A half copy of the core PMOS feeds both straight from VDD, so they keep their headroom at 1.62 V.
xpm VCN VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrn VCN VCS VSS sky130_fd_pr__res_high_po w=0.35 l=13.5
xnd VCS VCS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2.7 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68

* vcq for the cascode of the core's wide PMOS, a standard-VT diode at a quarter of the core NMOS current
* Its gate drive exceeds the LVT cascode's by the difference of the two thresholds, which holds
* the wide PMOS's drain 0.35 to 0.5 V below VDD over the corners and crossings.
xnq VCQ VGN sq VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrq sq VSS VSS sky130_fd_pr__res_high_po w=0.69 l=120
xpq VCQ VCQ VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* wire load estimates
cws1 s1 VSS 3f
cwsq sq VSS 3f
.ends giabo_cbias
