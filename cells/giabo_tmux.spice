* giabo_tmux: replica steering between the test pin and local dumps

.subckt giabo_tmux VDD VSS VCN RP RN TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 ITEST

* sourced selection, NOR4 and inverter
xa1 sa1 TSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa2 sa2 TSEL1 sa1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa3 sa3 TSEL2 sa2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa4 selp_b TSEL3 sa3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xa5 selp_b TSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6 selp_b TSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa7 selp_b TSEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa8 selp_b TSEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa9 selp selp_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa10 selp selp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sunk selection, NOR2 and inverter
xb1 sb1 TSEL4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2 seln_b TSEL5 sb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3 seln_b TSEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4 seln_b TSEL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb5 seln seln_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb6 seln seln_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sourced replica to the pin or into a wide NMOS diode, which holds it near the pin voltage
xtp1 ITEST selp_b RP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2 ITEST selp RP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 dp selp RP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp4 dp selp_b RP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2

* sunk replica to the pin or into a follower from vcn, which holds it near the pin voltage
* A PMOS diode to VDD held it 0.6 to 1.4 V, so each selection stepped the replica's drain by up to 0.7 V.
xtn1 ITEST seln_b RN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2 ITEST seln RN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn3 dn seln RN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn4 dn seln_b RN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn VDD vdg dn VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
* follower gate behind 400 kOhm and 3.6 pF, because its gate charge on each selection change
* kicked vcn and put a 19 % spike on IN1 and IN2 at slow_cold
xrg1 VCN rg1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg2 rg1 rg2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg3 rg2 rg3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg4 rg3 vdg VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcg1 vdg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg2 vdg VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire load estimates
cwselp selp VSS 3f
cwselpb selp_b VSS 3f
cwseln seln VSS 3f
cwselnb seln_b VSS 3f
cwdp dp VSS 5f
cwdn dn VSS 5f
cwvdg vdg VSS 5f
.ends giabo_tmux
