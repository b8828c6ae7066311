* giabo_bank: filtered PMOS output bank with its replica and the sink feed reference

.subckt giabo_bank VDD VSS VGN VCN VCP FAST FAST_B OFF_B KICK_B VPR IP1 IP2 IP3 IP4 RP

* reference feed, a copy of the core NMOS at 10 uA, cascoded against supply
xnf nf VGN nfs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xrf nfs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xnfc VPR VCN nf VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* reference diode, two units of 12/11 at 5 uA each (gm/id about 5)
* its cascode gives it the drain voltage of the outputs
xpr prc VPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=11 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
xprc VPR VCP prc VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2

* RC filter, 230 kOhm and 17 pF of MIM plus 15 pF of gates for a 7.5 us time constant
* The MIM is 12 units, because every femtofarad that vpf sees to a node other than VDD
* sets the outputs' supply rejection as its share of the whole node.
xrf1 VPR f1 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf3 f2 f3 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf4 f3 f4 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf5 f4 f5 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf6 f5 f6 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf7 f6 f7 VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
xrf8 f7 vpf VSS sky130_fd_pr__res_high_po w=0.35 l=27.8
* MIM returned to VDD, so the filtered gate follows a ramping supply
* twelve units in a 4 by 3 array, since the kit draws no MIM wider than 30 um
xcf1 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf2 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf3 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf4 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf5 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf6 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf7 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf8 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf9 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf10 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf11 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7
xcf12 vpf VDD sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7

* filter bypass, wide enough that the filtered gate tracks the slewing reference
xbp vpf FAST_B VPR VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xbn vpf FAST VPR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference gate pulled up while off or kicked
* No pull sits on vpf itself. The timer holds the bypass on while off or kicked, so vpf follows
* VPR, and a 1/0.15 pull-up there leaked 16 nA into the filtered gate at fast_hot.
* L = 1 um keeps the leakage into VPR in the picoamperes while the block is on.
xor VPR OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xork VPR KICK_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs, four units each (528 um2, gm/id about 5)
xo1 c1 vpf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=11 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xo2 c2 vpf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=11 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xo3 c3 vpf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=11 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xo4 c4 vpf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=11 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
* Short cascodes that drain on their shared middle strips keep the supply ripple that reaches the
* pin through their gate-drain overlap and drain junction small. The sink's feed cascode is the
* same device, so every PMOS mirror on vpr or vpf sees one drain voltage.
xoc1 IP1 VCP c1 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=13.92 pd=49.2 ps=98.3
xoc2 IP2 VCP c2 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=13.92 pd=49.2 ps=98.3
xoc3 IP3 VCP c3 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=13.92 pd=49.2 ps=98.3
xoc4 IP4 VCP c4 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=13.92 pd=49.2 ps=98.3

* 1:1 replica on the filtered gate, always conducting
xorp crp vpf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=11 nf=4 ad=13.9 as=13.9 pd=98.3 ps=98.3
xorpc RP vcpr crp VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=13.92 pd=49.2 ps=98.3

* replica cascode line, 400 kOhm and 2 pF from vcp
* The replica drain steps by a few hundred mV when the test pin takes it, and its
* gate-drain charge must not reach the outputs' cascodes.
xri1 VCP ri1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xri2 ri1 ri2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xri3 ri2 ri3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xri4 ri3 vcpr VSS sky130_fd_pr__res_high_po w=0.35 l=100
xci1 vcpr VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xci2 vcpr VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends giabo_bank
