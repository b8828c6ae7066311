* giabo stand-in: steady outputs, with the start-up current drawn from VDD instead of VDDS

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
ip1 VDD IP1 20u
ip2 VDD IP2 20.2u
ip3 VDD IP3 19.7u
ip4 VDD IP4 20.5u
in1 IN1 VSS 19.4u
in2 IN2 VSS 20.8u
iquiet VDD VSS 37u
istart VDD VSS 0.6u
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* the product top, as in the cells
.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VDD VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST vgn vgn giabo_open
.ends giabo
