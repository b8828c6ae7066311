* giabo stand-in: steady outputs with known coupling between the pins

* The stepped pins IP1 and IN1 share 1 fF. IP2 sees 2 fF from IP1 and 1 fF from IN1, and
* IP3 1 fF from IP1 and 3 fF from IN1. IN2 sees IP1 through 4 fF, a node held to VSS by
* 125 MOhm and 4 fF more, so its charge peaks at the edge and then flows back, a tenth
* of it within the 100 ns that the bench reads.
.param iout1=20.1u iout2=20.3u iout3=19.8u iout4=20.5u iout5=19.6u iout6=20.9u

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 {iout1}
ip2 VDD IP2 {iout2}
ip3 VDD IP3 {iout3}
ip4 VDD IP4 {iout4}
in1 IN1 VSS {iout5}
in2 IN2 VSS {iout6}
c15 IP1 IN1 1f
c12 IP1 IP2 2f
c52 IN1 IP2 1f
c13 IP1 IP3 1f
c53 IN1 IP3 3f
c1x IP1 x 4f
rx x VSS 125meg
cx6 x IN2 4f
iquiet VDD VSS 37u
istart VDDS VSS 0.43u
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* the product top, as in the cells
.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST vgn vgn giabo_open
.ends giabo
