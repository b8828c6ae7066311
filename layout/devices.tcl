# Device geometry of giabo_bank and giabo_core from the kit's Magic generators, one GDS a device.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl
# A scratch cell from magic::gencell wrote empty GDS here, so every device is drawn into a named cell.

set folder build/layout/devices
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

proc device {name kind params} {
    global folder
    file mkdir $folder
    cellname create $name
    load $name
    box 0 0 0 0
    set p [dict merge [sky130::${kind}_defaults] $params]
    sky130::${kind}_draw $p
    gds write $folder/$name.gds
}

# giabo_bank mirror and cascode units, no rings, so that units abut
device bank_mirror_pair $plvt {w 12 l 11 nf 2 guard 0 topc 1 botc 0}
device bank_mirror_end $plvt {w 12 l 11 nf 1 guard 0 topc 1 botc 0}
device bank_cascode_pair $plvt {w 12 l 0.5 nf 2 guard 0 topc 0 botc 1}

# giabo_bank feed, bypass and pull-ups, each in its own ring, gates at the bottom
device bank_feed $nfet {w 4 l 2 nf 2 topc 0 viagl 100}
device bank_feed_cascode $nfet {w 4 l 1 nf 2 topc 0 viagl 100}
device bank_bypass_n $nfet {w 4 l 0.15 nf 1 topc 0 viagl 100}
device bank_bypass_p $pfet {w 4 l 0.15 nf 1 topc 0 viagl 100}
device bank_pullup $pfet {w 0.42 l 1 nf 1 topc 0 viagl 100}

# giabo_bank resistor strips and MIM units
device bank_filter_strip sky130_fd_pr__res_high_po_0p35 {l 27.8 guard 0}
device bank_replica_strip sky130_fd_pr__res_high_po_0p35 {l 100 guard 0}
device bank_feed_strip sky130_fd_pr__res_high_po_0p69 {l 30 guard 0}
device bank_filter_cap sky130_fd_pr__cap_mim_m3_1 {w 26.7 l 26.7}
device bank_replica_cap sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}

# giabo_core loop devices, resistors and timer MIM
# Every core device gets a guard ring with first metal along its top, where the router reaches it.
device core_pu $plvt {w 8 l 2 nf 2 viagt 100}
device core_pw $plvt {w 8 l 2 nf 16 viagt 100}
device core_pwc $plvt {w 6 l 1 nf 2 viagt 100}
device core_n4l1 $nfet {w 4 l 1 nf 2 viagt 100}
device core_rd sky130_fd_pr__res_high_po_0p69 {l 30 nx 4 viagt 100}
device core_mim sky130_fd_pr__cap_mim_m3_1 {w 26.9 l 26.9}

# giabo_core tap switch, one device of a pair, no ring, so that a pair shares a strip
device core_switch sky130_fd_pr__pfet_01v8_hvt {w 4 l 0.15 nf 4 guard 0}

# Rs strips, a cell for each length that cells/giabo_core.spice gives them
set netlist [open cells/giabo_core.spice]
set lengths {}
foreach {line l} [regexp -all -inline -line {res_high_po w=5.73 l=([0-9.]+)\s*$} [read $netlist]] {
    if {[lsearch -exact $lengths $l] < 0} {
        lappend lengths $l
        device core_rs[string map {. p} $l] sky130_fd_pr__res_high_po_5p73 [list l $l guard 0]
    }
}
close $netlist

# giabo_core single-finger devices, named by width and length
foreach {kind prefix sizes} [list \
    $nfet core_n {4 2  1 0.5  0.5 20  0.5 2  0.5 0.5  0.42 1  0.42 5  0.84 1} \
    $pfet core_p {1 0.5  0.84 1  0.42 1  0.42 2  1.26 1  1.68 1} \
    $plvt core_pl {2 2  16 2  0.42 8  1.5 2}] {
    foreach {w l} $sizes {
        set name $prefix[string map {. p} ${w}l$l]
        device $name $kind [list w $w l $l nf 1 viagt 100]
    }
}

quit -noprompt
