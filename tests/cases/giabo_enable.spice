* giabo stand-in: outputs gated by EN, settling from each EN rise

* While EN is high each output is final*(1 + tail*exp(-(t - rise)/tau)). The tail is first after
* the rise at 20 us and second after the rise at 201 us that ends the bench's 1 us low, where the
* output settles to final*again.
.param final1=20u final2=20.4u final3=19.6u final4=20.8u final5=19.2u final6=21.2u
.param first1=0.2 first2=-0.3 first3=0.4 first4=-0.5 first5=0.6 first6=-0.7
.param second1=-0.15 second2=0.25 second3=-0.35 second4=0.45 second5=-0.55 second6=0.65
.param again1=1 again2=1 again3=1 again4=1 again5=1 again6=1
.param tau=15u

.func settling(final, first, second, again)
+ {final*(time < 200u ? 1 + first*exp(-(time - 20u)/tau) : again*(1 + second*exp(-(time - 201u)/tau)))}

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = v(EN) > 0.9 ? settling(final1, first1, second1, again1) : 0
bp2 VDD IP2 i = v(EN) > 0.9 ? settling(final2, first2, second2, again2) : 0
bp3 VDD IP3 i = v(EN) > 0.9 ? settling(final3, first3, second3, again3) : 0
bp4 VDD IP4 i = v(EN) > 0.9 ? settling(final4, first4, second4, again4) : 0
bn1 IN1 VSS i = v(EN) > 0.9 ? settling(final5, first5, second5, again5) : 0
bn2 IN2 VSS i = v(EN) > 0.9 ? settling(final6, first6, second6, again6) : 0

* bypass ending 5.5 us after the first rise and 7.5 us after the second
vfast fast VSS pwl(0 0 20.5u 0 20.501u 1.8 25.5u 1.8 25.501u 0 201.5u 0 201.501u 1.8 208.5u 1.8 208.501u 0)

xbank VDD VSS standin_bank
xsink VDD VSS standin_sink
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* filtered gates 12 mV high and 5 mV low as the first bypass ends, 7 mV low and 9 mV high as the second ends
.subckt standin_bank VDD VSS
vvpf vpf VSS pwl(0 1.1 24u 1.1 25u 1.112 27u 1.112 28u 1.1 206u 1.1 207u 1.093 210u 1.093 211u 1.1)
.ends standin_bank

.subckt standin_sink VDD VSS
vvnf vnf VSS pwl(0 0.6 24u 0.6 25u 0.595 27u 0.595 28u 0.6 206u 0.6 207u 0.609 210u 0.609 211u 0.6)
.ends standin_sink
