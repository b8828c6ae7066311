* giabo_cbias: wide-swing cascode bias lines from the core current

.subckt giabo_cbias VDD VSS VGN VGP VCN VCP

* half copy of the core NMOS, 5 uA
xn1 VCP VGN s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60

* vcp: 0.5 V below VDD plus the gate drive of a cascode at the same density
xrp1 VDD x1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xpd VCP VCP x1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* vcn: 0.47 V above VSS plus the gate drive of a cascode at the same density
* fed by a half copy of the core PMOS straight from VDD, so it keeps its headroom at 1.62 V
xpm VCN VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xnd VCN VCN x3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn x3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=94

* wire load estimates
cws1 s1 VSS 3f
cwx1 x1 VSS 3f
cwx3 x3 VSS 3f
.ends giabo_cbias
