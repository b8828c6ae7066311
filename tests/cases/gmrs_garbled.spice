* gmrs test: giabo_core cut off in the middle of an instance line, with no .ends
.subckt giabo_core VDD VDDS VSS VGN VGNI VGP VCN VCP OFF OFF_B KICK KICK_B FAST FAST_B
X5 VDD VGP VGP VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=2
X31 VGP VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.
