* giabo stand-in: noiseless outputs with resistors of known noise at each pin

* Each noisy resistor runs from its pin to a source at the pin's settled voltage, so it carries no
* DC current. The transistors are idle, with every terminal on one rail, and add no noise; they use
* BSIM3, whose noise vectors are named like the kit's BSIM4 devices.
.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u

* IP2 is off by shift at time zero only, where the operating points of the small-signal runs are taken.
.param shift=0
.param rfilter1=10k rcore1=40k rfilter2=20k rdegeneration3=10k rrest3=18k rrest4=5k
.param rfilter5=12k rdegeneration5=12k rcore6=30k

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
bp2 VDD IP2 i = {iout2}*(time > 1u ? 1 : 1 + {shift})
ip3 VDD IP3 {iout3}
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}

* settled pin voltages
vpin1 pin1 VSS {0.7 + 1k*iout1}
vpin2 pin2 VSS {0.7 + 1k*iout2}
vpin3 pin3 VSS {0.7 + 1k*iout3}
vpin4 pin4 VSS {0.7 + 1k*iout4}
vpin5 pin5 VSS {0.7 - 1k*iout5}
vpin6 pin6 VSS {0.7 - 1k*iout6}

rrest3 IP3 pin3 {rrest3}
rrest4 IP4 pin4 {rrest4}
xbank VDD VSS IP1 IP2 pin1 pin2 standin_bank
xsink VDD VSS IN1 pin5 standin_sink
xcore VDD VSS IP1 IP3 IN1 IN2 pin1 pin3 pin5 pin6 standin_core
rgate VGN VSS 1meg noisy=0
rtdo TDO VSS 1meg
.ends giabo_open

.subckt standin_bank VDD VSS IP1 IP2 PIN1 PIN2
xrf1 IP1 PIN1 standin_res value={rfilter1}
xrf2 IP2 PIN2 standin_res value={rfilter2}
xrf3 VSS VSS standin_res value=1k
xrf4 VSS VSS standin_res value=1k
xrf5 VSS VSS standin_res value=1k
xrf6 VSS VSS standin_res value=1k
xrf7 VSS VSS standin_res value=1k
xrf8 VSS VSS standin_res value=1k
xrf9 VSS VSS standin_res value=1k
xrf10 VSS VSS standin_res value=1k
xo1 VDD VDD VDD VDD standin_pfet
xo2 VDD VDD VDD VDD standin_pfet
xo3 VDD VDD VDD VDD standin_pfet
xo4 VDD VDD VDD VDD standin_pfet
xoc1 VDD VDD VDD VDD standin_pfet
xoc2 VDD VDD VDD VDD standin_pfet
xoc3 VDD VDD VDD VDD standin_pfet
xoc4 VDD VDD VDD VDD standin_pfet
xpr VDD VDD VDD VDD standin_pfet
xnf VSS VSS VSS VSS standin_nfet
.ends standin_bank

.subckt standin_sink VDD VSS IN1 PIN5
xrf1 IN1 PIN5 standin_res value={rfilter5}
xrf2 VSS VSS standin_res value=1k
xrf3 VSS VSS standin_res value=1k
xrf4 VSS VSS standin_res value=1k
xrf5 VSS VSS standin_res value=1k
xrf6 VSS VSS standin_res value=1k
xrf7 VSS VSS standin_res value=1k
xrf8 VSS VSS standin_res value=1k
xrf9 VSS VSS standin_res value=1k
xrf10 VSS VSS standin_res value=1k
xo1 VSS VSS VSS VSS standin_nfet
xo2 VSS VSS VSS VSS standin_nfet
xoc1 VSS VSS VSS VSS standin_nfet
xoc2 VSS VSS VSS VSS standin_nfet
xnr VSS VSS VSS VSS standin_nfet
xpf VDD VDD VDD VDD standin_pfet
.ends standin_sink

.subckt standin_core VDD VSS IP1 IP3 IN1 IN2 PIN1 PIN3 PIN5 PIN6
xrs1 IP1 PIN1 standin_res value={rcore1}
xrs2 IN2 PIN6 standin_res value={rcore6}
xrs3 VSS VSS standin_res value=1k
xrs4 VSS VSS standin_res value=1k
xr1 IP3 PIN3 standin_res value={rdegeneration3}
xr2 IN1 PIN5 standin_res value={rdegeneration5}
xn1 VSS VSS VSS VSS standin_nfet
xn2 VSS VSS VSS VSS standin_nfet
xpu VDD VDD VDD VDD standin_pfet
xpw VDD VDD VDD VDD standin_pfet
.ends standin_core

* body three quarters and head one quarter of each resistor
.subckt standin_res P M value=1k
rbody P mid {0.75*value}
rhead mid M {0.25*value}
.ends standin_res

.subckt standin_pfet D G S B
msky130_fd_pr__pfet_01v8_lvt D G S B standin_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.model standin_pmos pmos level=8 version=3.3.0
.ends standin_pfet

.subckt standin_nfet D G S B
msky130_fd_pr__nfet_01v8 D G S B standin_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.model standin_nmos nmos level=8 version=3.3.0
.ends standin_nfet

* the view with the control logic held, the same stand-in
.subckt giabo_held VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
bp2 VDD IP2 i = {iout2}*(time > 1u ? 1 : 1 + {shift})
ip3 VDD IP3 {iout3}
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}

* settled pin voltages
vpin1 pin1 VSS {0.7 + 1k*iout1}
vpin2 pin2 VSS {0.7 + 1k*iout2}
vpin3 pin3 VSS {0.7 + 1k*iout3}
vpin4 pin4 VSS {0.7 + 1k*iout4}
vpin5 pin5 VSS {0.7 - 1k*iout5}
vpin6 pin6 VSS {0.7 - 1k*iout6}

rrest3 IP3 pin3 {rrest3}
rrest4 IP4 pin4 {rrest4}
xbank VDD VSS IP1 IP2 pin1 pin2 standin_bank
xsink VDD VSS IN1 pin5 standin_sink
xcore VDD VSS IP1 IP3 IN1 IN2 pin1 pin3 pin5 pin6 standin_core
rgate VGN VSS 1meg noisy=0
rtdo TDO VSS 1meg
.ends giabo_held
