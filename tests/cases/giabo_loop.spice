* giabo stand-in: loop of known gain at the break between VGN and VGNI, steady outputs

* VGNI sees 10 MOhm and VGN is driven into 1 MOhm, 1.1 uS in all, by a direct path and a high-pass
* path of corner near 10 kHz. The loop gain is gain_dc at low frequency and gain_hf far above the
* corner. The unequal loads make a swapped sign in either injection change the result.
.param gain_dc=0.5 gain_hf=0.2
.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u

* IP2 is off by shift at time zero only, where the operating points of the small-signal runs are taken.
.param shift=0
* Rs is four strips of 2.1 kOhm carrying icore, a drop of 126 mV at 15 uA.
.param icore=15u

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
bp2 VDD IP2 i = {iout2}*(time > 1u ? 1 : 1 + {shift})
ip3 VDD IP3 {iout3}
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}
xcore VDD VSS VGN VGNI standin_core
rtdo TDO VSS 1meg
.ends giabo_open

.subckt standin_core VDD VSS VGN VGNI
* loop, positive at low frequency as in a beta multiplier
rinput VGNI VSS 10meg
routput VGN VSS 1meg
gdirect VSS VGN VGNI VSS {1.1u*gain_dc}
ebuffer sense VSS VGNI VSS 1
chigh sense high 15.9p
rhigh high VSS 1meg
ghigh VSS VGN high VSS {1.1u*(gain_hf - gain_dc)}

* wide branch through Rs
xrs1 VDD rs1 standin_res
xrs2 rs1 rs2 standin_res
xrs3 rs2 rs3 standin_res
xrs4 rs3 ns standin_res
iwide ns VSS {icore}
.ends standin_core

.subckt standin_res P M
rbody P mid 2k
rhead mid M 100
.ends standin_res

* the view with the control logic held, the same stand-in
.subckt giabo_held VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
bp2 VDD IP2 i = {iout2}*(time > 1u ? 1 : 1 + {shift})
ip3 VDD IP3 {iout3}
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}
xcore VDD VSS VGN VGNI standin_core
rtdo TDO VSS 1meg
.ends giabo_held
