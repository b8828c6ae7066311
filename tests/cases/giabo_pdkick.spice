* giabo stand-in: power-down and kick set at the bench's load edges and cleared at its TRST_N pulses

* Each output carries final*before until PD loads at 65.5 us and leaks pd until PD clears at
* 115.5 us. It then settles as final*(1 + tail_pd*exp(-(t - 115.5 us)/tau)), leaks kick while KICK
* is set from 185.5 us to 215.5 us, and settles to final*restart with tail_kick.
.param final1=20u final2=20.4u final3=19.6u final4=20.8u final5=19.2u final6=21.2u
.param pd1=0.011u pd2=0.023u pd3=0.037u pd4=0.041u pd5=0.053u pd6=0.067u pd7=0.079u
.param kick1=0.013u kick2=0.029u kick3=0.031u kick4=0.047u kick5=0.059u kick6=0.061u kick7=0.017u
.param tail_pd1=0.3 tail_pd2=-0.4 tail_pd3=0.5 tail_pd4=-0.6 tail_pd5=0.7 tail_pd6=-0.8
.param tail_kick1=-0.25 tail_kick2=0.35 tail_kick3=-0.45 tail_kick4=0.55 tail_kick5=-0.65 tail_kick6=0.75
.param before1=1 before2=1 before3=1 before4=1 before5=1 before6=1
.param restart1=1 restart2=1 restart3=1 restart4=1 restart5=1 restart6=1
.param quiet=60u quiet_pd=1.3u start=0.4u start_pd=0.2u tau=20u

.func output(final, pd, kick, tail_pd, tail_kick, before, restart)
+ {time < 65.5u ? final*before
+ : time < 115.5u ? pd
+ : time < 185.5u ? final*(1 + tail_pd*exp(-(time - 115.5u)/tau))
+ : time < 215.5u ? kick
+ : final*restart*(1 + tail_kick*exp(-(time - 215.5u)/tau))}

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = output(final1, pd1, kick1, tail_pd1, tail_kick1, before1, restart1)
bp2 VDD IP2 i = output(final2, pd2, kick2, tail_pd2, tail_kick2, before2, restart2)
bp3 VDD IP3 i = output(final3, pd3, kick3, tail_pd3, tail_kick3, before3, restart3)
bp4 VDD IP4 i = output(final4, pd4, kick4, tail_pd4, tail_kick4, before4, restart4)
bn1 IN1 VSS i = output(final5, pd5, kick5, tail_pd5, tail_kick5, before5, restart5)
bn2 IN2 VSS i = output(final6, pd6, kick6, tail_pd6, tail_kick6, before6, restart6)

* test pin, which leaks pd7 in power-down and kick7 while KICK is set, and quiescent current, both from VDD
btest VDD ITEST i = (time >= 65.5u) && (time < 115.5u) ? pd7 : (time >= 185.5u) && (time < 215.5u) ? kick7 : 0
bquiet VDD VSS i = (time >= 65.5u) && (time < 115.5u) ? quiet_pd : quiet

* the register's clock, 0.5 uA from VDD while TCK is high, which a quiescent read must leave out
bclock VDD VSS i = v(TCK, VSS) > 0.5*v(VDD, VSS) ? 0.5u : 0

* start-up supply, which the supply current must include
bstart VDDS VSS i = (time >= 65.5u) && (time < 115.5u) ? start_pd : start

rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open
