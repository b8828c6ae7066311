* giabo_bank: each output and the replica against twice the feed current

.include ../cells/giabo_bank.spice
.include ../cells/giabo_cbias.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vvss vss 0 0

* VGN and VGP from copies of the core's NMOS diode and unit PMOS at 10 uA
ivgn vdd vgn 10u
xmg vgn vgn sg vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xrg sg vss vss sky130_fd_pr__res_high_po w=0.69 l=30
ivgp vgp vss 10u
xmp vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.3 ps=66.3

* cascode lines from the cascode bias itself
xbias vdd vss vgn vgp vcn vcp vcs vcq giabo_cbias

* filter bypass held on and both pull-ups off, so one operating point settles the bank
vfast fast 0 {vdd}
vfastb fast_b 0 0
voffb off_b 0 {vdd}
vkickb kick_b 0 {vdd}

* The bank's ground returns through vfeed, which therefore reads the feed current.
vfeed bss vss 0
xbank vdd bss vgn vcn vcp fast fast_b off_b kick_b vpr ip1 ip2 ip3 ip4 rp giabo_bank

* next stages held at 0.7 V through 1 kOhm
vl1 l1 0 0.7
vl2 l2 0 0.7
vl3 l3 0 0.7
vl4 l4 0 0.7
vl5 l5 0 0.7
rl1 ip1 l1 1k noisy=0
rl2 ip2 l2 1k noisy=0
rl3 ip3 l3 1k noisy=0
rl4 ip4 l4 1k noisy=0
rl5 rp l5 1k noisy=0

.control
op

let feed = i(vfeed)
echo feed current: $&feed
let k = 1
while k <= 5
  let iout = i(vl$&k)
  let err = 100 * (iout / (2 * feed) - 1)
  echo output $&k: $&iout
  echo "ratio_err_pct = $&err"
  let k = k + 1
end
.endc

.end
