* giabo bench harness with the control logic held: as harness.sp, around giabo_held
* The deck drives vdd, en_d, trst_d, tck_d, tdi_d and tld_d, and sets trim_from, trim_to and trim_at.

* inputs through 1 kOhm
ren en_d en 1k
rtrst trst_d trst 1k
rtck tck_d tck 1k
rtdi tdi_d tdi 1k
rtld tld_d tld 1k

* TRIM_IN through 1 kOhm, as fuses drive it: trim_from until trim_at, then trim_to
* The deck defines trim_from, trim_to and trim_at before including this file.
.func trim_bit(code, k) {floor((code + 128) / pow(2, k)) - 2 * floor((code + 128) / pow(2, k + 1))}
vtrim0 trim_d0 0 pwl(0 {vdd * trim_bit(trim_from, 0)} {trim_at} {vdd * trim_bit(trim_from, 0)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 0)})
vtrim1 trim_d1 0 pwl(0 {vdd * trim_bit(trim_from, 1)} {trim_at} {vdd * trim_bit(trim_from, 1)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 1)})
vtrim2 trim_d2 0 pwl(0 {vdd * trim_bit(trim_from, 2)} {trim_at} {vdd * trim_bit(trim_from, 2)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 2)})
vtrim3 trim_d3 0 pwl(0 {vdd * trim_bit(trim_from, 3)} {trim_at} {vdd * trim_bit(trim_from, 3)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 3)})
vtrim4 trim_d4 0 pwl(0 {vdd * trim_bit(trim_from, 4)} {trim_at} {vdd * trim_bit(trim_from, 4)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 4)})
vtrim5 trim_d5 0 pwl(0 {vdd * trim_bit(trim_from, 5)} {trim_at} {vdd * trim_bit(trim_from, 5)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 5)})
vtrim6 trim_d6 0 pwl(0 {vdd * trim_bit(trim_from, 6)} {trim_at} {vdd * trim_bit(trim_from, 6)} {trim_at + 1e-9} {vdd * trim_bit(trim_to, 6)})
rtrim0 trim_d0 trim0 1k
rtrim1 trim_d1 trim1 1k
rtrim2 trim_d2 trim2 1k
rtrim3 trim_d3 trim3 1k
rtrim4 trim_d4 trim4 1k
rtrim5 trim_d5 trim5 1k
rtrim6 trim_d6 trim6 1k

* start-up devices fed through vstart, so that their current is read on its own
vstart vdd vdds 0
xdut vdd vdds vss en tck tdi tld trst trim0 trim1 trim2 trim3 trim4 trim5 trim6 tdo ip1 ip2 ip3 ip4 in1 in2 itest vgn vgni giabo_held

* Tian probe at the core's break, where the top level joins VGN and VGNI
* It carries no drive unless the stability bench sets an ac magnitude, so elsewhere it is the join.
vtian vgn vgni dc 0 ac 0
itian 0 vgn dc 0 ac 0

* next stages held at 0.7 V through 1 kOhm, 1 pF at each pin
vl1 l1 0 0.7
vl2 l2 0 0.7
vl3 l3 0 0.7
vl4 l4 0 0.7
vl5 l5 0 0.7
vl6 l6 0 0.7
vl7 l7 0 0.7
rl1 ip1 l1 1k noisy=0
rl2 ip2 l2 1k noisy=0
rl3 ip3 l3 1k noisy=0
rl4 ip4 l4 1k noisy=0
rl5 in1 l5 1k noisy=0
rl6 in2 l6 1k noisy=0
rl7 itest l7 1k noisy=0
cl1 ip1 0 1p
cl2 ip2 0 1p
cl3 ip3 0 1p
cl4 ip4 0 1p
cl5 in1 0 1p
cl6 in2 0 1p
cl7 itest 0 1p
ctdo tdo 0 5f
