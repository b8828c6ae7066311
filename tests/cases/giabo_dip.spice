* giabo stand-in: outputs settling after each return of the dip bench's supply, and the bypass

* From the first return at 77 us each output is final*(1 + deep*exp(-(t - 77u)/tau)). From the
* second return at 152 us it is final*again*(1 + shallow*exp(-(t - 152u)/tau)), so again=0 leaves
* it dead at the end.
.param final1=20u final2=20.4u final3=19.6u final4=20.8u final5=19.2u final6=21.2u
.param deep1=0.3 deep2=-0.5 deep3=0.2 deep4=-0.1 deep5=0.4 deep6=-0.25
.param shallow1=-0.2 shallow2=0.1 shallow3=-0.6 shallow4=0.35 shallow5=-0.15 shallow6=0.05
.param again1=1 again2=1 again3=1 again4=1 again5=1 again6=1
.param tau=20u

.func settling(final, deep, shallow, again)
+ {final*(time < 152u ? 1 + deep*exp(-max(time - 77u, 0)/tau) : again*(1 + shallow*exp(-(time - 152u)/tau)))}

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = settling(final1, deep1, shallow1, again1)
bp2 VDD IP2 i = settling(final2, deep2, shallow2, again2)
bp3 VDD IP3 i = settling(final3, deep3, shallow3, again3)
bp4 VDD IP4 i = settling(final4, deep4, shallow4, again4)
bn1 IN1 VSS i = settling(final5, deep5, shallow5, again5)
bn2 IN2 VSS i = settling(final6, deep6, shallow6, again6)

* bypass from within each dip to 7 us after the first return and 9 us after the second
vfast fast VSS pwl(0 0 74u 0 74.001u {vdd} 84u {vdd} 84.001u 0 140u 0 140.001u {vdd} 161u {vdd} 161.001u 0)

rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open
