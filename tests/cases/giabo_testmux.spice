* giabo stand-in: test pin and output disturbances at the bench's TLD edges

* The bench loads SEL = 1 to 6 and then 0 at the TLD edges edge(1) to edge(7). While SEL = k
* the test pin carries output k times (1 + track_k), sourced for IP1 to IP4 and sunk for IN1 and IN2.
.param final1=20u final2=20.4u final3=19.6u final4=20.8u final5=19.2u final6=21.2u
.param track1=0.011 track2=-0.013 track3=0.007 track4=-0.017 track5=0.019 track6=-0.005

* After edge k, output j makes an excursion of size_j*(1 + k/10) at 10 us and one of half that
* size in the other direction at 30 us. The larger goes up after odd edges and down after even
* ones. Each excursion has a flat top 2 us wide.
.param size1=0.0005 size2=0.001 size3=0.0015 size4=0.002 size5=0.0025 size6=0.003

* output j falls to zero at time stop_j
.param stop1=1 stop2=1 stop3=1 stop4=1 stop5=1 stop6=1

.func edge(k) {105.5u + 66u*(k - 1)}
.func hump(x) {min(1, max(0, 2 - abs(x)/1u))}
.func excursion(k, size) {size*(1 + k/10)*(hump(time - edge(k) - 10u) - 0.5*hump(time - edge(k) - 30u))}
.func disturbed(final, size, stop)
+ {(time < stop)*final*(1 + excursion(1, size) - excursion(2, size) + excursion(3, size) - excursion(4, size)
+ + excursion(5, size) - excursion(6, size) + excursion(7, size))}
.func selected(k) {u(time - edge(k)) - u(time - edge(k + 1))}

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = disturbed(final1, size1, stop1)
bp2 VDD IP2 i = disturbed(final2, size2, stop2)
bp3 VDD IP3 i = disturbed(final3, size3, stop3)
bp4 VDD IP4 i = disturbed(final4, size4, stop4)
bn1 IN1 VSS i = disturbed(final5, size5, stop5)
bn2 IN2 VSS i = disturbed(final6, size6, stop6)
btest VDD ITEST i = selected(1)*final1*(1 + track1) + selected(2)*final2*(1 + track2)
+ + selected(3)*final3*(1 + track3) + selected(4)*final4*(1 + track4)
+ - selected(5)*final5*(1 + track5) - selected(6)*final6*(1 + track6)
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open
