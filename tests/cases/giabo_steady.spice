* giabo stand-in: steady or settling outputs, quiescent current and start-up current from VDDS

* Each output is iout*(1 + tail*exp(-t/tau)), so it is steady while its tail is zero.
.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u
.param tail1=0 tail2=0 tail3=0 tail4=0 tail5=0 tail6=0
.param tau=10u
.param iquiet=37u istart=0.43u

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = {iout1}*(1 + {tail1}*exp(-time/{tau}))
bp2 VDD IP2 i = {iout2}*(1 + {tail2}*exp(-time/{tau}))
bp3 VDD IP3 i = {iout3}*(1 + {tail3}*exp(-time/{tau}))
bp4 VDD IP4 i = {iout4}*(1 + {tail4}*exp(-time/{tau}))
bn1 IN1 VSS i = {iout5}*(1 + {tail5}*exp(-time/{tau}))
bn2 IN2 VSS i = {iout6}*(1 + {tail6}*exp(-time/{tau}))
iquiet VDD VSS {iquiet}
istart VDDS VSS {istart}
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* the product top, as in the cells
.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST vgn vgn giabo_open
.ends giabo

* the view with the control logic held, the same stand-in
.subckt giabo_held VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = {iout1}*(1 + {tail1}*exp(-time/{tau}))
bp2 VDD IP2 i = {iout2}*(1 + {tail2}*exp(-time/{tau}))
bp3 VDD IP3 i = {iout3}*(1 + {tail3}*exp(-time/{tau}))
bp4 VDD IP4 i = {iout4}*(1 + {tail4}*exp(-time/{tau}))
bn1 IN1 VSS i = {iout5}*(1 + {tail5}*exp(-time/{tau}))
bn2 IN2 VSS i = {iout6}*(1 + {tail6}*exp(-time/{tau}))
iquiet VDD VSS {iquiet}
istart VDDS VSS {istart}
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_held
