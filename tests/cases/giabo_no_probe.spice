* giabo stand-in: steady outputs with no start-up devices to probe

.subckt giabo VDD VSS EN TCK TDI TLD TRST_N TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST
xtop VDD VSS IP1 IP2 IP3 IP4 IN1 IN2 standin_top
rtdo TDO VSS 1meg
.ends giabo

.subckt standin_top VDD VSS IP1 IP2 IP3 IP4 IN1 IN2
ip1 VDD IP1 20u
ip2 VDD IP2 20.2u
ip3 VDD IP3 19.7u
ip4 VDD IP4 20.5u
in1 IN1 VSS 19.4u
in2 IN2 VSS 20.8u
iquiet VDD VSS 37u
.ends standin_top
