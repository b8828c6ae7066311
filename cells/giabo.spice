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

.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST vgn vgn giabo_open
.ends giabo
