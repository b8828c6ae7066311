* gmrs test: unit PMOS as one device of four fingers and Rs in four strips, as drawn in the schematic
.subckt giabo_core VDD VDDS VSS VGN VGNI VGP VCN VCP OFF OFF_B KICK KICK_B FAST FAST_B
xpu VGP VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
xrs1 VDD rs1 VDD sky130_fd_pr__res_high_po w=1.41 l=10
xrs2 rs1 rs2 VDD sky130_fd_pr__res_high_po w=1.41 l=10
xrs3 rs2 rs3 VDD sky130_fd_pr__res_high_po w=1.41 l=10
xrs4 rs3 ns VDD sky130_fd_pr__res_high_po w=1.41 l=10
xpw dw VGP ns ns sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.1 as=37.1 pd=265 ps=265
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xkp1 VGP OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends giabo_core
