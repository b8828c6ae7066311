* giabo stand-in: outputs settling from time zero, bypass, filtered gates and supply detect

* Each output is final*(1 + tail*exp(-t/tau)), a known error at any read time.
.param final1=20u final2=20.4u final3=19.6u final4=20.8u final5=19.2u final6=21.2u
.param tail1=0.3 tail2=-0.5 tail3=0.7 tail4=-0.9 tail5=1.1 tail6=-1.3
.param tau=30u

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = {final1}*(1 + {tail1}*exp(-time/{tau}))
bp2 VDD IP2 i = {final2}*(1 + {tail2}*exp(-time/{tau}))
bp3 VDD IP3 i = {final3}*(1 + {tail3}*exp(-time/{tau}))
bp4 VDD IP4 i = {final4}*(1 + {tail4}*exp(-time/{tau}))
bn1 IN1 VSS i = {final5}*(1 + {tail5}*exp(-time/{tau}))
bn2 IN2 VSS i = {final6}*(1 + {tail6}*exp(-time/{tau}))

* bypass pulses ending at 4 us and 14 us
vfast fast VSS pwl(0 0 2u 0 2.001u 1.8 4u 1.8 4.001u 0 10u 0 10.001u 1.8 14u 1.8 14.001u 0)

xbank VDD VSS standin_bank
xsink VDD VSS standin_sink
xcore VDD VSS standin_core
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* filtered gates 50 mV and 20 mV from their final values at time zero
.subckt standin_bank VDD VSS
bvpf vpf VSS v = v(VDD) - 0.7 + 0.05*exp(-time/10u)
.ends standin_bank

.subckt standin_sink VDD VSS
bvnf vnf VSS v = 0.6 + 0.02*exp(-time/10u)
.ends standin_sink

* supply detect crossing 0.6 V when VDD is 1.35 V
.subckt standin_core VDD VSS
bsd sd VSS v = pwl(v(VDD), 0, 0, 1, 0, 1.7, 1.2, 2, 1.2)
.ends standin_core
