* gmrs test: unit PMOS as one device of four fingers and Rs as a fixed part and one tap segment, as drawn in the schematic
.subckt giabo_core VDD VDDS VSS VGN VGNI VGP VCN VCP OFF OFF_B KICK KICK_B FAST FAST_B TR_B0 TC_B0 TC_B1
xpu VGP VGP su VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
xcs1 sm VSS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xcs2 su VSS sm VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xrf1 t0 f1 VDD sky130_fd_pr__res_high_po w=5.73 l=9.43
xrf2 f1 ns VDD sky130_fd_pr__res_high_po w=5.73 l=9.43
xrt0a t1 t0 VDD sky130_fd_pr__res_high_po w=5.73 l=1.03
xrt0b t1 t0 VDD sky130_fd_pr__res_high_po w=5.73 l=1.03
xsr0 m0 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc0 t0 TC_B0 m0 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsr1 m1 TR_B0 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xsc1 t1 TC_B1 m1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2
xpw dw VGP ns ns sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.1 as=37.1 pd=265 ps=265
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xkp1 VGP OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends giabo_core
