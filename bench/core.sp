* giabo_core: loop current after a start from zero supply

.include ../cells/giabo_cbias.spice
.param vdd=1.8

* supply ramp, with the loop's own VDD read through vloop
vvdd vdd 0 pwl(0 0 1u {vdd})
vloop vdd vddl 0
vvss vss 0 0

* OFF and KICK low, OFF_B and KICK_B with the supply, through 1 kOhm
voff off_d 0 0
vkick kick_d 0 0
roff off_d off 1k
rkick kick_d kick 1k
roffb vdd off_b 1k
rkickb vdd kick_b 1k

* Rs tap lines through 1 kOhm, following the supply; the row and column of the selected tap are low
.param tap=37
etr0 tr_d0 0 vdd 0 {(floor(tap / 8) == 0) ? 0 : 1}
rtr0 tr_d0 tr_b0 1k
etr1 tr_d1 0 vdd 0 {(floor(tap / 8) == 1) ? 0 : 1}
rtr1 tr_d1 tr_b1 1k
etr2 tr_d2 0 vdd 0 {(floor(tap / 8) == 2) ? 0 : 1}
rtr2 tr_d2 tr_b2 1k
etr3 tr_d3 0 vdd 0 {(floor(tap / 8) == 3) ? 0 : 1}
rtr3 tr_d3 tr_b3 1k
etr4 tr_d4 0 vdd 0 {(floor(tap / 8) == 4) ? 0 : 1}
rtr4 tr_d4 tr_b4 1k
etr5 tr_d5 0 vdd 0 {(floor(tap / 8) == 5) ? 0 : 1}
rtr5 tr_d5 tr_b5 1k
etr6 tr_d6 0 vdd 0 {(floor(tap / 8) == 6) ? 0 : 1}
rtr6 tr_d6 tr_b6 1k
etr7 tr_d7 0 vdd 0 {(floor(tap / 8) == 7) ? 0 : 1}
rtr7 tr_d7 tr_b7 1k
etr8 tr_d8 0 vdd 0 {(floor(tap / 8) == 8) ? 0 : 1}
rtr8 tr_d8 tr_b8 1k
etr9 tr_d9 0 vdd 0 {(floor(tap / 8) == 9) ? 0 : 1}
rtr9 tr_d9 tr_b9 1k
etc0 tc_d0 0 vdd 0 {(tap - 8 * floor(tap / 8) == 0) ? 0 : 1}
rtc0 tc_d0 tc_b0 1k
etc1 tc_d1 0 vdd 0 {(tap - 8 * floor(tap / 8) == 1) ? 0 : 1}
rtc1 tc_d1 tc_b1 1k
etc2 tc_d2 0 vdd 0 {(tap - 8 * floor(tap / 8) == 2) ? 0 : 1}
rtc2 tc_d2 tc_b2 1k
etc3 tc_d3 0 vdd 0 {(tap - 8 * floor(tap / 8) == 3) ? 0 : 1}
rtc3 tc_d3 tc_b3 1k
etc4 tc_d4 0 vdd 0 {(tap - 8 * floor(tap / 8) == 4) ? 0 : 1}
rtc4 tc_d4 tc_b4 1k
etc5 tc_d5 0 vdd 0 {(tap - 8 * floor(tap / 8) == 5) ? 0 : 1}
rtc5 tc_d5 tc_b5 1k
etc6 tc_d6 0 vdd 0 {(tap - 8 * floor(tap / 8) == 6) ? 0 : 1}
rtc6 tc_d6 tc_b6 1k
etc7 tc_d7 0 vdd 0 {(tap - 8 * floor(tap / 8) == 7) ? 0 : 1}
rtc7 tc_d7 tc_b7 1k

* VGN and VGNI are joined, as at the top level, and giabo_cbias sets the cascode lines.
xdut vddl vdd vss vgn vgn vgp vcn vcq off off_b kick kick_b fast fast_b
+ tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 tr_b6 tr_b7 tr_b8 tr_b9
+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 giabo_core
xbias vdd vss vgn vgp vcn vcp vcs vcq giabo_cbias

* bypass switch gates of the bank and the sink, and the top level's wire load
xbn1 0 fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 0 fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1 vdd fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xbp2 vdd fast_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
cwfast fast 0 40f
cwfastb fast_b 0 40f

.control
save i(vloop)
tran 20n 30u
meas tran iloop avg i(vloop) from=28u to=30u

* both branches of the loop, in uA
let iloop_ua = 1e6 * iloop
echo "iloop_ua = $&iloop_ua"
.endc
.end
