* gmrs test: the split netlist with finger X34 of the unit PMOS lost
.subckt giabo_cbias VDD VSS VGN VGP VCN VCP
X0 VCN VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=33.2 as=4.64 ps=33.2 w=16 l=2
.ends giabo_cbias

.subckt giabo_core VDD VDDS VSS VGN VGNI VGP VCN VCP OFF OFF_B KICK KICK_B FAST FAST_B
X0 vtb vt VDDS VDDS sky130_fd_pr__pfet_01v8 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=1
X3 dw VGP ns ns sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
X5 VDD VGP VGP VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29
+ w=8 l=2
X12 VGP KICK_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X14 VDD VDD VDD sky130_fd_pr__res_high_po_1p41 l=8
X17 net_4_65 net_6_54 VDD sky130_fd_pr__res_high_po_1p41 l=8
X20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
X31 VGP VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=2
X40 s1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=30
X43 net_9_12 net_2_76 VDD sky130_fd_pr__res_high_po_1p41 l=8
X60 net_2_76 net_4_65 VDD sky130_fd_pr__res_high_po_1p41 l=8
X73 net_6_54 ns VDD sky130_fd_pr__res_high_po_1p41 l=16
X74 ns net_6_54 VDD sky130_fd_pr__res_high_po_1p41 l=16
X86 VDD VGP VGP VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=2
X91 net_9_12 TC_B5 net_8_3 VDD sky130_fd_pr__pfet_01v8 ad=4.64 pd=33.2 as=4.64 ps=33.2 w=16 l=0.15
X92 net_8_3 TR_B4 VDD VDD sky130_fd_pr__pfet_01v8 ad=4.64 pd=33.2 as=4.64 ps=33.2 w=16 l=0.15
X90 sense VGP ss VDDS sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
C0 ns VSS 1.2f
.ends giabo_core
