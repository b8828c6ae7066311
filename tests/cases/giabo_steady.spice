* giabo stand-in: steady outputs, supply current and start-up probes

.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u
.param iquiet=37u isense=0.3u iinject=0.2u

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
iquiet VDD VSS {iquiet}
xcore VDD VSS standin_core
.ends standin_top

* start-up branch devices under the kit's instance and device names
* Each diode-connected device carries exactly the current of its source, and both are fed from VDD.
.subckt standin_core VDD VSS
xss sense sense VDD VDD standin_pfet
isense sense VSS {isense}
xi1 inject inject VSS VSS standin_nfet
iinject VDD inject {iinject}
.ends standin_core

.subckt standin_pfet D G S B
msky130_fd_pr__pfet_01v8_lvt D G S B standin_pmos w=4u l=2u
.model standin_pmos pmos level=1
.ends standin_pfet

.subckt standin_nfet D G S B
msky130_fd_pr__nfet_01v8 D G S B standin_nmos w=1u l=2u
.model standin_nmos nmos level=1
.ends standin_nfet
