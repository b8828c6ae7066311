* giabo_core: beta-multiplier core with start-up, supply detect and bypass timer

.subckt giabo_core VDD VDDS VSS VGN VGNI VGP VCN VCQ OFF OFF_B KICK KICK_B FAST FAST_B

* beta multiplier, K = 4, L = 2 um
* unit PMOS diode, gm/id about 10 at 10 uA (moderate inversion)
xpu VGP VGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3
* Rs in four strips, sets 10 uA in each branch at tt
xrs1 VDD rs1 VDD sky130_fd_pr__res_high_po w=1.41 l=9.82
xrs2 rs1 rs2 VDD sky130_fd_pr__res_high_po w=1.41 l=9.82
xrs3 rs2 rs3 VDD sky130_fd_pr__res_high_po w=1.41 l=9.82
xrs4 rs3 ns VDD sky130_fd_pr__res_high_po w=1.41 l=9.82
* wide PMOS in its own well, tied to its source
xpw dw VGP ns ns sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.1 as=37.1 pd=265 ps=265
* Its cascode has a line of its own, vcq. On the bank's line vcp it left xpw or itself out of
* saturation at 1.62 V, ff and 110 C, whatever its size.
xpwc VGN VCQ dw ns sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
* NMOS pair, degenerated to gm R of about 2 against flicker
xn1 VGN VGN s1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xr1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xn2 d2 VGNI s2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xr2 s2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xn2c VGP VCN d2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* Every start-up device runs from VDDS, which the top level ties to VDD. Once the bypass timer
* has run out, the supply detect and the timer's charge path are switched off, and a keeper holds
* the timer. The sense stays on at about 0.1 uA: whenever the loop stops (a supply dip, a glitch on
* EN), it resets the timer and so rearms the injectors, the detect and the bypass.
* Logic devices here are 1 um long: at 0.15 um three of them leaked 0.4 uA at fast_hot.

* start-up sense, a 1/16 copy against a weak chain of 24 x 0.5/20 um (about 0.1 uA at tt)
* W = 0.42 um at L = 20 um has no operating point at ss, and the kit has no longer bin.
xss sense VGP VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw1 sense VDDS w1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw2 w1 VDDS w2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw3 w2 VDDS w3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw4 w3 VDDS w4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw5 w4 VDDS w5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw6 w5 VDDS w6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw7 w6 VDDS w7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw8 w7 VDDS w8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw9 w8 VDDS w9 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw10 w9 VDDS w10 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw11 w10 VDDS w11 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw12 w11 VDDS w12 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw13 w12 VDDS w13 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw14 w13 VDDS w14 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw15 w14 VDDS w15 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw16 w15 VDDS w16 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw17 w16 VDDS w17 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw18 w17 VDDS w18 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw19 w18 VDDS w19 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw20 w19 VDDS w20 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw21 w20 VDDS w21 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw22 w21 VDDS w22 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw23 w22 VDDS w23 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw24 w23 VDDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* injector on the PMOS gate line, only while the bypass runs and never while off or kicked
* It pulls vgp rather than pushing vgn, because the cascode line vcn is a copy from vgp.
xi1 VGP sense_b i1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2 i1 FAST i2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3 i2 OFF_B i3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4 i3 KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* At zero current vcq rests about 0.4 V below VDD and holds the wide branch's cascode off, so it is pulled too.
xi5 VCQ sense_b i5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6 i5 FAST i6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi7 i6 OFF_B i7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi8 i7 KICK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop conducts
xcv1p sense_b sense VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcv1n sense_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcv2p cond sense_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcv2n cond sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* supply detect, two NMOS diodes fed with 0.6 uA against a 0.3 uA copy
xde1 de1 FAST_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdr da VGP de1 VDDS sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 da da db VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2 db db VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd3 dc db VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xde2 de2 FAST_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdh dc VGP de2 VDDS sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dc held low, so sd high, while off and once the detect is switched off
xdo dc OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdd dc FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdp sd dc VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sd dc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* timer reset while off, kicked or while the loop does not conduct, NAND of OFF_B, KICK_B and cond
xta1 tr OFF_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta2 tr KICK_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta3 tr cond VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb1 tr OFF_B ta VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb2 ta KICK_B tb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtb3 tb cond VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* timer charge only while the supply is detected and the loop conducts, NAND of sd and cond
xga1 go_b sd VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xga2 go_b cond VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgb1 go_b sd ga VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgb2 ga cond VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bypass timer, 0.5 uA into 6 pF for about 8 us, tracking the slew of the filtered gates
xtg tg go_b VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtc vt VGP tg VDDS sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xct1 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xct2 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xct3 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xct4 vt VSS sky130_fd_pr__cap_mim_m3_1 w=26.9 l=26.9
xtrs vt tr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper, so a run-out timer holds with its charge path off; xtrs overrides it on a reset
xtk vt vtb VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv1p vtb vt VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.26 l=1 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfv1n vtb vt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv2p FAST_B vtb VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfv2n FAST_B vtb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfv3p FAST FAST_B VDDS VDDS sky130_fd_pr__pfet_01v8 w=1.68 l=1 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfv3n FAST FAST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* loop held at zero current while off or kicked, 0.5 um long for low leakage into the loop
xkn1 VGN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn2 VGN KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp1 VGP OFF_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 VGP KICK_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends giabo_core
