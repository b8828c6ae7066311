* giabo stand-in: test pin following the selection loaded through the serial port

* The port is decoded as the control logic does it. A rising TCK edge shifts TDI in while TLD is
* low and copies the shift register into {KICK, PD, SEL} while TLD is high, and TRST_N low clears
* both. While SEL = k the test pin carries output k times flip_k (1 + track_k), sourced for IP1 to
* IP4 and sunk for IN1 and IN2, and a flip of -1 turns the replica round. PD or KICK set turns
* every output and the test pin off.
.param final1=20u final2=20.4u final3=19.6u final4=20.8u final5=19.2u final6=21.2u
.param track1=0.011 track2=-0.013 track3=0.007 track4=-0.017 track5=0.019 track6=-0.005
.param flip1=1 flip2=1 flip3=1 flip4=1 flip5=1 flip6=1

* output k and its replica carry current from time start_k to time stop_k
.param start1=0 start2=0 start3=0 start4=0 start5=0 start6=0
.param stop1=1 stop2=1 stop3=1 stop4=1 stop5=1 stop6=1

* The transient aborts at time halt, where bhalt can no longer be evaluated.
.param halt=1

.func chosen(code, k) {abs(code - k) < 0.5}
.func running(start, stop) {(time >= start)*(time < stop)}
.func replica(code, k, final, track, flip, start, stop) {chosen(code, k)*running(start, stop)*flip*final*(1 + track)}

.subckt giabo_open VDD VDDS VSS EN TCK TDI TLD TRST_N TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5 TRIM_IN6 TDO IP1 IP2 IP3 IP4 IN1 IN2 ITEST VGN VGNI
bp1 VDD IP1 i = v(on)*running({start1}, {stop1})*{final1}
bp2 VDD IP2 i = v(on)*running({start2}, {stop2})*{final2}
bp3 VDD IP3 i = v(on)*running({start3}, {stop3})*{final3}
bp4 VDD IP4 i = v(on)*running({start4}, {stop4})*{final4}
bn1 IN1 VSS i = v(on)*running({start5}, {stop5})*{final5}
bn2 IN2 VSS i = v(on)*running({start6}, {stop6})*{final6}

* serial port
aport [TCK TDI TLD TRST_N] [clock data load reset_b] port_in
aclear reset_b clear port_inverter
ahold load shift port_inverter

* shift register, each bit held on a load edge
ashift0 [shift data] shift_in0 port_and
ahold0 [load s0] hold0 port_and
anext0 [shift_in0 hold0] d0 port_or
aflop0 d0 clock null clear s0 s0_b port_flop
ashift1 [shift s0] shift_in1 port_and
ahold1 [load s1] hold1 port_and
anext1 [shift_in1 hold1] d1 port_or
aflop1 d1 clock null clear s1 s1_b port_flop
ashift2 [shift s1] shift_in2 port_and
ahold2 [load s2] hold2 port_and
anext2 [shift_in2 hold2] d2 port_or
aflop2 d2 clock null clear s2 s2_b port_flop
ashift3 [shift s2] shift_in3 port_and
ahold3 [load s3] hold3 port_and
anext3 [shift_in3 hold3] d3 port_or
aflop3 d3 clock null clear s3 s3_b port_flop
ashift4 [shift s3] shift_in4 port_and
ahold4 [load s4] hold4 port_and
anext4 [shift_in4 hold4] d4 port_or
aflop4 d4 clock null clear s4 s4_b port_flop

* control register, loaded on a load edge and held otherwise
aload0 [load s0] load_in0 port_and
akeep0 [shift r0] keep0 port_and
anew0 [load_in0 keep0] e0 port_or
areg0 e0 clock null clear r0 r0_b port_flop
aload1 [load s1] load_in1 port_and
akeep1 [shift r1] keep1 port_and
anew1 [load_in1 keep1] e1 port_or
areg1 e1 clock null clear r1 r1_b port_flop
aload2 [load s2] load_in2 port_and
akeep2 [shift r2] keep2 port_and
anew2 [load_in2 keep2] e2 port_or
areg2 e2 clock null clear r2 r2_b port_flop
aload3 [load s3] load_in3 port_and
akeep3 [shift r3] keep3 port_and
anew3 [load_in3 keep3] e3 port_or
areg3 e3 clock null clear r3 r3_b port_flop
aload4 [load s4] load_in4 port_and
akeep4 [shift r4] keep4 port_and
anew4 [load_in4 keep4] e4 port_or
areg4 e4 clock null clear r4 r4_b port_flop
aoff [r3 r4] off port_or
acode [r0 r1 r2 off] [code0 code1 code2 off_level] port_out
bcode code VSS v = v(code0) + 2*v(code1) + 4*v(code2)
bon on VSS v = 1 - v(off_level)

btest VDD ITEST i = v(on)*(replica(v(code), 1, {final1}, {track1}, {flip1}, {start1}, {stop1})
+ + replica(v(code), 2, {final2}, {track2}, {flip2}, {start2}, {stop2})
+ + replica(v(code), 3, {final3}, {track3}, {flip3}, {start3}, {stop3})
+ + replica(v(code), 4, {final4}, {track4}, {flip4}, {start4}, {stop4})
+ - replica(v(code), 5, {final5}, {track5}, {flip5}, {start5}, {stop5})
+ - replica(v(code), 6, {final6}, {track6}, {flip6}, {start6}, {stop6}))
* clock feedthrough, 1 uA into the test pin while TCK is high, which a tracking read must leave out
bclock VDD ITEST i = v(TCK, VSS) > 0.5*v(VDD, VSS) ? 1u : 0
bhalt halted VSS i = time > {halt} ? sqrt(-1) : 0
rhalted halted VSS 1k
rgate VGN VSS 1meg
rtdo TDO VSS 1meg
.ends giabo_open

.model port_in adc_bridge(in_low=0.9 in_high=0.9)
.model port_out dac_bridge(out_low=0 out_high=1)
.model port_inverter d_inverter
.model port_and d_and
.model port_or d_or
.model port_flop d_dff
