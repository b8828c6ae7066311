* giabo: top level, wiring of the leaf blocks and the control logic

* giabo_open leaves the core's NMOS gate line broken between VGN and VGNI for the loop-gain probe,
* and brings out VDDS, the supply of every start-up device, so that its current can be read
.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
xctrl TCK TDI TLD TRST_N EN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO off off_b kick kick_b tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
+ tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 VDD VSS giabo_ctrl
xcore VDD VDDS VSS VGN VGNI vgp vcn vcq off off_b kick kick_b fast fast_b
+ tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 giabo_core
xcbias VDD VSS VGN vgp vcn vcp vcs vcq giabo_cbias
xbank VDD VSS VGN vcn vcp fast fast_b off_b kick_b vpr IP1 IP2 IP3 IP4 rp giabo_bank
xsink VDD VSS vpr vcs vcp fast fast_b off kick IN1 IN2 rn giabo_sink
xtmux VDD VSS vcn rp rn tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 ITEST giabo_tmux

* wire load estimates
cwvgn VGN VSS 40f
cwvgni VGNI VSS 20f
cwvgp vgp VSS 40f
cwvcn vcn VSS 60f
cwvcp vcp VSS 60f
cwvcs vcs VSS 30f
cwvcq vcq VSS 20f
cwvpr vpr VSS 60f
cwfast fast VSS 40f
cwfastb fast_b VSS 40f
cwoff off VSS 40f
cwoffb off_b VSS 40f
cwkick kick VSS 20f
cwkickb kick_b VSS 20f
cwrp rp VSS 30f
cwrn rn VSS 30f
cwtr0 tr_b0 VSS 20f
cwtr1 tr_b1 VSS 20f
cwtr2 tr_b2 VSS 20f
cwtr3 tr_b3 VSS 20f
cwtr4 tr_b4 VSS 20f
cwtr5 tr_b5 VSS 20f
cwtr6 tr_b6 VSS 20f
cwtr7 tr_b7 VSS 20f
cwtr8 tr_b8 VSS 20f
cwtr9 tr_b9 VSS 20f
cwtc0 tc_b0 VSS 20f
cwtc1 tc_b1 VSS 20f
cwtc2 tc_b2 VSS 20f
cwtc3 tc_b3 VSS 20f
cwtc4 tc_b4 VSS 20f
cwtc5 tc_b5 VSS 20f
cwtc6 tc_b6 VSS 20f
cwtc7 tc_b7 VSS 20f
.ends giabo_open

* giabo_held is giabo_open with its control logic held, for runs in which no logic acts. The logic's
* 1556 transistors take most of the device evaluation at every Newton iteration even while they sit
* still, so a run of giabo_held takes about a quarter of the time.
.subckt giabo_held VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
xctrl TCK TDI TLD TRST_N EN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO off off_b kick kick_b tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
+ tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 VDD VSS giabo_ctrl_held
xcore VDD VDDS VSS VGN VGNI vgp vcn vcq off off_b kick kick_b fast fast_b
+ tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 giabo_core
xcbias VDD VSS VGN vgp vcn vcp vcs vcq giabo_cbias
xbank VDD VSS VGN vcn vcp fast fast_b off_b kick_b vpr IP1 IP2 IP3 IP4 rp giabo_bank
xsink VDD VSS vpr vcs vcp fast fast_b off kick IN1 IN2 rn giabo_sink
xtmux VDD VSS vcn rp rn tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 ITEST giabo_tmux

* wire load estimates
cwvgn VGN VSS 40f
cwvgni VGNI VSS 20f
cwvgp vgp VSS 40f
cwvcn vcn VSS 60f
cwvcp vcp VSS 60f
cwvcs vcs VSS 30f
cwvcq vcq VSS 20f
cwvpr vpr VSS 60f
cwfast fast VSS 40f
cwfastb fast_b VSS 40f
cwoff off VSS 40f
cwoffb off_b VSS 40f
cwkick kick VSS 20f
cwkickb kick_b VSS 20f
cwrp rp VSS 30f
cwrn rn VSS 30f
cwtr0 tr_b0 VSS 20f
cwtr1 tr_b1 VSS 20f
cwtr2 tr_b2 VSS 20f
cwtr3 tr_b3 VSS 20f
cwtr4 tr_b4 VSS 20f
cwtr5 tr_b5 VSS 20f
cwtr6 tr_b6 VSS 20f
cwtr7 tr_b7 VSS 20f
cwtr8 tr_b8 VSS 20f
cwtr9 tr_b9 VSS 20f
cwtc0 tc_b0 VSS 20f
cwtc1 tc_b1 VSS 20f
cwtc2 tc_b2 VSS 20f
cwtc3 tc_b3 VSS 20f
cwtc4 tc_b4 VSS 20f
cwtc5 tc_b5 VSS 20f
cwtc6 tc_b6 VSS 20f
cwtc7 tc_b7 VSS 20f
.ends giabo_held

* giabo_ctrl's outputs with TRST_N low, TRIM_IN at 0 (tap 37, row 4 and column 5) and EN high, each
* from an inverter of the size of the kit's inv_1. OFF follows EN as in the logic.
.subckt giabo_ctrl_held TCK TDI TLD TRST_N EN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO off off_b kick kick_b tsel0 tsel1 tsel2 tsel3 tsel4 tsel5
+ tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 VDD VSS
* serial output and controls
xntdo TDO VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptdo TDO VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoff off EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpoff off EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoffb off_b off VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpoffb off_b off VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkick kick VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpkick kick VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkickb kick_b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpkickb kick_b VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* no test selection
xntsel0 tsel0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptsel0 tsel0 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntsel1 tsel1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptsel1 tsel1 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntsel2 tsel2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptsel2 tsel2 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntsel3 tsel3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptsel3 tsel3 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntsel4 tsel4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptsel4 tsel4 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntsel5 tsel5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptsel5 tsel5 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* row 4 and column 5 low
xntr0 tr_b0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr0 tr_b0 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr1 tr_b1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr1 tr_b1 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr2 tr_b2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr2 tr_b2 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr3 tr_b3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr3 tr_b3 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr4 tr_b4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr4 tr_b4 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr5 tr_b5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr5 tr_b5 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr6 tr_b6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr6 tr_b6 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr7 tr_b7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr7 tr_b7 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr8 tr_b8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr8 tr_b8 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntr9 tr_b9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptr9 tr_b9 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc0 tc_b0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc0 tc_b0 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc1 tc_b1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc1 tc_b1 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc2 tc_b2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc2 tc_b2 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc3 tc_b3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc3 tc_b3 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc4 tc_b4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc4 tc_b4 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc5 tc_b5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc5 tc_b5 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc6 tc_b6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc6 tc_b6 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntc7 tc_b7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xptc7 tc_b7 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends giabo_ctrl_held


.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST vgn vgn giabo_open
.ends giabo
