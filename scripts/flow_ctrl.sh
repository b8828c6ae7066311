#!/usr/bin/env bash
# giabo_ctrl through the stock OpenROAD flow, then timed at the slow and the fast corner
set -euo pipefail

[ -f flow/config.mk ] || { echo "flow_ctrl: run this from the project's root" >&2; exit 1; }
: "${FLOW_HOME:?flow_ctrl: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow_ctrl: PDK_ROOT is not set}"

root=$(realpath .)
work=$(realpath -m "${GIABO_FLOW_WORK:-build/flow}")
case $work in
    "$root"/build/?*) ;;
    *) echo "flow_ctrl: $work is not under build/" >&2; exit 1 ;;
esac
orfs=$work/orfs
results=$orfs/results/sky130hd/giabo_ctrl/base
reports=$orfs/reports/sky130hd/giabo_ctrl/base
orfs_make=(make -C "$FLOW_HOME" -s --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
           WORK_HOME="$orfs" NUM_CORES=2)

rm -rf "$work"
mkdir -p "$work"

# Stock flow
if ! "${orfs_make[@]}" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow_ctrl: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Sign-off timing, one corner loaded at a time
cat > "$work/timing.tcl" <<'EOF'
foreach lib $::env(CORNER_LIBS) { read_liberty $lib }
read_db $::env(RESULTS)/6_final.odb
read_sdc flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -violators -digits 4
report_parasitic_annotation

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
EOF

for corner in slow fast; do
    libs=$("${orfs_make[@]}" "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
    [ -n "$libs" ] || { echo "flow_ctrl: flow/config.mk names no $corner Liberty" >&2; exit 1; }
    if ! CORNER_LIBS=$libs RESULTS=$results \
        openroad -exit -no_init -threads 2 "$work/timing.tcl" > "$work/timing_$corner.rpt" 2>&1; then
        tail -n 20 "$work/timing_$corner.rpt" >&2
        echo "flow_ctrl: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# Antennas and open nets of the final layout
cat > "$work/layout.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
check_antennas
puts "antenna violations [ant::antenna_violation_count]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"
EOF

if ! RESULTS=$results openroad -exit -no_init -threads 2 "$work/layout.tcl" > "$work/layout.rpt" 2>&1; then
    tail -n 20 "$work/layout.rpt" >&2
    echo "flow_ctrl: the layout check failed" >&2
    exit 1
fi

python3 scripts/flow_figures.py \
    --timing "$work/timing_slow.rpt" "$work/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" \
    --layout "$work/layout.rpt"
