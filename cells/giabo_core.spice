* giabo_core: beta-multiplier core with start-up, supply detect and bypass timer

.subckt giabo_core VDD VSS VGN VGNI VGP VCN VCP OFF OFF_B KICK KICK_B FAST FAST_B

* beta multiplier, K = 4, L = 2 um
* unit PMOS diode, gm/id about 10 at 10 uA (moderate inversion)
xpu VGP VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
* Rs in four strips, sets 10 uA at tt
xrs1 VDD rs1 VDD sky130_fd_pr__res_high_po w=1.41 l=10
xrs2 rs1 rs2 VDD sky130_fd_pr__res_high_po w=1.41 l=10
xrs3 rs2 rs3 VDD sky130_fd_pr__res_high_po w=1.41 l=10
xrs4 rs3 ns VDD sky130_fd_pr__res_high_po w=1.41 l=10
* wide PMOS in its own well, tied to its source
xpw dw VGP ns ns sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.1 as=37.1 pd=265 ps=265
xpwc VGN VCP dw ns sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* NMOS pair, degenerated to gm R of about 2 against flicker
xn1 VGN VGN s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xn2 d2 VGNI s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xr2 s2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xn2c VGP VCN d2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* start-up sense, 1/8 copy against a weak chain of about 0.4 uA (W = 0.42 at L = 20 has no operating point at ss)
xss sense VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw1 sense VDD w1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw2 w1 VDD w2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw3 w2 VDD w3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw4 w3 VDD w4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw5 w4 VDD w5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw6 w5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* injector on the PMOS gate line, blocked while off or kicked
* It pulls vgp rather than pushing vgn, because the cascode line vcn is a copy from vgp.
xi1 VGP sense_b i1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2 i1 OFF_B i2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3 i2 KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* After a long power-down vcp rests near VDD and holds the wide branch's cascode off, so it is pulled too.
xi4 VCP sense_b i4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5 i4 OFF_B i5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6 i5 KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop conducts
xcv1p sense_b sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcv1n sense_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcv2p cond sense_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcv2n cond sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply detect, two NMOS diodes fed with 0.6 uA against a 0.3 uA copy
xdr da VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 da da db VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2 db db VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd3 dc db VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdh dc VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo dc OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdp sd dc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sd dc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timer reset, NAND of sd, cond, OFF_B and KICK_B
xta1 tr sd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta2 tr cond VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta3 tr OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta4 tr KICK_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1 tr sd ta VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb2 ta cond tb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb3 tb OFF_B tc VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb4 tc KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bypass timer, 0.5 uA into 6 pF for about 8 us, tracking the slew of the filtered gates
xtc vt VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xct1 vt VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xct2 vt VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xtrs vt tr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfv1p vtb vt VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfv1n vtb vt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv2p FAST_B vtb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfv2n FAST_B vtb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv3p FAST FAST_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfv3n FAST FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* loop held at zero current while off or kicked
xkn1 VGN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2 VGN KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp1 VGP OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 VGP KICK_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
cwvgp VGP VSS 20f
cwns ns VSS 10f
cwdw dw VSS 10f
cwd2 d2 VSS 5f
cws1 s1 VSS 5f
cws2 s2 VSS 5f
cwsense sense VSS 5f
cwda da VSS 3f
cwdc dc VSS 3f
cwvt vt VSS 5f
cwtr tr VSS 3f
cwvtb vtb VSS 3f
.ends giabo_core
