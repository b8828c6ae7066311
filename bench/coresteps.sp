* giabo_core coresteps: the loop current at every tap, its largest and smallest step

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

* Rs tap lines through 1 kOhm, following the supply; the row and column of the selected tap are low.
* The loop starts at tap 79 (the lowest code) and then steps one tap down every 4 us.
.func tap_at(t) {max(0, 79 - floor(max(t - 10e-6, 0) / 4e-6))}
btr0 tr_d0 0 v = v(vdd) * (floor(tap_at(time) / 8) != 0 ? 1 : 0)
rtr0 tr_d0 tr_b0 1k
btr1 tr_d1 0 v = v(vdd) * (floor(tap_at(time) / 8) != 1 ? 1 : 0)
rtr1 tr_d1 tr_b1 1k
btr2 tr_d2 0 v = v(vdd) * (floor(tap_at(time) / 8) != 2 ? 1 : 0)
rtr2 tr_d2 tr_b2 1k
btr3 tr_d3 0 v = v(vdd) * (floor(tap_at(time) / 8) != 3 ? 1 : 0)
rtr3 tr_d3 tr_b3 1k
btr4 tr_d4 0 v = v(vdd) * (floor(tap_at(time) / 8) != 4 ? 1 : 0)
rtr4 tr_d4 tr_b4 1k
btr5 tr_d5 0 v = v(vdd) * (floor(tap_at(time) / 8) != 5 ? 1 : 0)
rtr5 tr_d5 tr_b5 1k
btr6 tr_d6 0 v = v(vdd) * (floor(tap_at(time) / 8) != 6 ? 1 : 0)
rtr6 tr_d6 tr_b6 1k
btr7 tr_d7 0 v = v(vdd) * (floor(tap_at(time) / 8) != 7 ? 1 : 0)
rtr7 tr_d7 tr_b7 1k
btr8 tr_d8 0 v = v(vdd) * (floor(tap_at(time) / 8) != 8 ? 1 : 0)
rtr8 tr_d8 tr_b8 1k
btr9 tr_d9 0 v = v(vdd) * (floor(tap_at(time) / 8) != 9 ? 1 : 0)
rtr9 tr_d9 tr_b9 1k
btc0 tc_d0 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 0 ? 1 : 0)
rtc0 tc_d0 tc_b0 1k
btc1 tc_d1 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 1 ? 1 : 0)
rtc1 tc_d1 tc_b1 1k
btc2 tc_d2 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 2 ? 1 : 0)
rtc2 tc_d2 tc_b2 1k
btc3 tc_d3 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 3 ? 1 : 0)
rtc3 tc_d3 tc_b3 1k
btc4 tc_d4 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 4 ? 1 : 0)
rtc4 tc_d4 tc_b4 1k
btc5 tc_d5 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 5 ? 1 : 0)
rtc5 tc_d5 tc_b5 1k
btc6 tc_d6 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 6 ? 1 : 0)
rtc6 tc_d6 tc_b6 1k
btc7 tc_d7 0 v = v(vdd) * (tap_at(time) - 8 * floor(tap_at(time) / 8) != 7 ? 1 : 0)
rtc7 tc_d7 tc_b7 1k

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
tran 20n 330u

* A window past the end of the run reads 0 with no error, so the run must reach it first.
let tfinal = vecmax(time)
if tfinal < 329.9e-6
  echo "run ended at $&tfinal s, before the last window"
end

* the last microsecond of each tap's dwell; a code step is one tap down
let tap = 79
let previous = 0
let largest = 0
let smallest = 100
let live = 1
if tfinal < 329.9e-6
  let live = 0
end
while tap >= 0
  let read_to = 10e-6 + (80 - tap) * 4e-6
  let read_from = read_to - 1e-6
  meas tran iloop avg i(vloop) from=$&read_from to=$&read_to
  let current = iloop
  if (current < 5u) | (current > 80u)
    let live = 0
  end
  if previous > 0
    let step = 100 * (current / previous - 1)
    if step > largest
      let largest = step
    end
    if step < smallest
      let smallest = step
    end
  end
  let previous = current
  let tap = tap - 1
end

* every tap live, or no figure
if live = 1
  echo "step_max_pct = $&largest"
  echo "step_min_pct = $&smallest"
else
  echo "the loop current left 5 to 80 uA at some tap, so no figure is printed"
end
.endc
.end
