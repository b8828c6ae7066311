* giabo stand-in: steady outputs and a core of known gm and Rs

* The unit PMOS is a level-1 diode, so its gm is sqrt(2 kp W/L iunit) with W/L = 16. Rs is four
* strips of rbody and rhead in series carrying irs.
.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u
.param kp=50u iunit=10u irs=10u rbody=2.2k rhead=100

.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VSS IP1 IP2 IP3 IP4 IN1 IN2 standin_top
rtdo TDO VSS 1meg
.ends giabo

.subckt standin_top VDD VSS IP1 IP2 IP3 IP4 IN1 IN2
ip1 VDD IP1 {iout1}
ip2 VDD IP2 {iout2}
ip3 VDD IP3 {iout3}
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}
xcore VDD VSS standin_core
.ends standin_top

.subckt standin_core VDD VSS
xpu vgp vgp VDD VDD standin_pfet
iunit vgp VSS {iunit}
xrs1 VDD rs1 standin_res
xrs2 rs1 rs2 standin_res
xrs3 rs2 rs3 standin_res
xrs4 rs3 ns standin_res
iwide ns VSS {irs}
.ends standin_core

.subckt standin_pfet D G S B
msky130_fd_pr__pfet_01v8_lvt D G S B standin_pmos w=32u l=2u
.model standin_pmos pmos level=1 vto=-0.4 kp={kp}
.ends standin_pfet

.subckt standin_res P M
rbody P mid {rbody}
rhead mid M {rhead}
.ends standin_res
