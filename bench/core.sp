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

* VGN and VGNI are joined, as at the top level, and giabo_cbias sets the cascode lines.
xdut vddl vdd vss vgn vgn vgp vcn vcq off off_b kick kick_b fast fast_b giabo_core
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
