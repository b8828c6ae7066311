* giabo stand-in: steady outputs and a core whose Rs is one resistor, so the bench finds no xrs4 to probe

.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u
.param kp=50u iunit=10u irs=10u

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
rs VDD ns 9.2k
iwide ns VSS {irs}
.ends standin_core

.subckt standin_pfet D G S B
msky130_fd_pr__pfet_01v8_lvt D G S B standin_pmos w=32u l=2u
.model standin_pmos pmos level=1 vto=-0.4 kp={kp}
.ends standin_pfet
