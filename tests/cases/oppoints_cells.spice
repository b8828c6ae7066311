* oppoints test: two MOSFETs of giabo_sink among a resistor, a capacitor and another cell
.subckt giabo_sink VDD VSS VPR VCN VCP FAST FAST_B OFF KICK IN1 IN2 RN
xpf pf VPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=11 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2
xnrr1 nrs nrm VSS sky130_fd_pr__res_high_po w=1.41 l=26
xcf1 vnf VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55
XOC1 IN1 VCN c1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
cwpf pf VSS 5f
.ends giabo_sink
.subckt giabo_tmux VDD VSS RP RN TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 ITEST
xt1 RP TSEL0 ITEST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends giabo_tmux
