* giabo stand-in: steady outputs with known paths from VDD to the pins

* 10 MOhm from VDD to IP2, 20 fF from VDD to IP3 and 5 MOhm from VDD to IN1. IP3's current
* may carry a tail that has decayed by the settled window but not at the operating point.
.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u
.param tail3=0 tau=10u

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
ip2 VDD IP2 {iout2}
bp3 VDD IP3 i = {iout3}*(1 + {tail3}*exp(-time/{tau}))
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}
r2 VDD IP2 10meg
c3 VDD IP3 20f
r5 VDD IN1 5meg
iquiet VDD VSS 37u
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* the view with the control logic held, the same stand-in
.subckt giabo_held VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
ip2 VDD IP2 {iout2}
bp3 VDD IP3 i = {iout3}*(1 + {tail3}*exp(-time/{tau}))
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}
r2 VDD IP2 10meg
c3 VDD IP3 20f
r5 VDD IN1 5meg
iquiet VDD VSS 37u
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_held
