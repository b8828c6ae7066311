* giabo stand-in: outputs set by the supply level

* Each output takes the values low, mid and high at 1.62, 1.8 and 1.98 V. The six outputs
* take the three levels in each of their six orders.
.param low1=19u mid1=20u high1=21.5u
.param low2=19.2u mid2=21u high2=20u
.param low3=20.4u mid3=19.6u high3=21u
.param low4=20.2u mid4=20.9u high4=19.5u
.param low5=21.1u mid5=19.8u high5=20.3u
.param low6=20.6u mid6=20.1u high6=19.9u

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = pwl(v(VDD), 1.62, {low1}, 1.8, {mid1}, 1.98, {high1})
bp2 VDD IP2 i = pwl(v(VDD), 1.62, {low2}, 1.8, {mid2}, 1.98, {high2})
bp3 VDD IP3 i = pwl(v(VDD), 1.62, {low3}, 1.8, {mid3}, 1.98, {high3})
bp4 VDD IP4 i = pwl(v(VDD), 1.62, {low4}, 1.8, {mid4}, 1.98, {high4})
bn1 IN1 VSS i = pwl(v(VDD), 1.62, {low5}, 1.8, {mid5}, 1.98, {high5})
bn2 IN2 VSS i = pwl(v(VDD), 1.62, {low6}, 1.8, {mid6}, 1.98, {high6})
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

* the view with the control logic held, the same stand-in
.subckt giabo_held VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = pwl(v(VDD), 1.62, {low1}, 1.8, {mid1}, 1.98, {high1})
bp2 VDD IP2 i = pwl(v(VDD), 1.62, {low2}, 1.8, {mid2}, 1.98, {high2})
bp3 VDD IP3 i = pwl(v(VDD), 1.62, {low3}, 1.8, {mid3}, 1.98, {high3})
bp4 VDD IP4 i = pwl(v(VDD), 1.62, {low4}, 1.8, {mid4}, 1.98, {high4})
bn1 IN1 VSS i = pwl(v(VDD), 1.62, {low5}, 1.8, {mid5}, 1.98, {high5})
bn2 IN2 VSS i = pwl(v(VDD), 1.62, {low6}, 1.8, {mid6}, 1.98, {high6})
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_held
