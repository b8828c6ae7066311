#!/usr/bin/env bash
# Transistor-level check of the giabo_ctrl gate netlist
set -u -o pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
deck=$repo/tests/ctrl/ctrl_shift.sp
netlist=${1:-$repo/build/ctrl/giabo_ctrl.spice}
run_dir=${CTRL_TEST_DIR:-$repo/build/test/ctrl}
include_line='.include ../../build/ctrl/giabo_ctrl.spice'

fail() {
    echo "run_ctrl_shift: FAIL: $*" >&2
    exit 1
}

# Tools and inputs
command -v ngspice >/dev/null || fail "ngspice not found on PATH"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for kit_file in "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
                "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; do
    [ -r "$kit_file" ] || fail "cannot read $kit_file"
done
[ -r "$deck" ] || fail "cannot read $deck"
[ -s "$netlist" ] || fail "netlist $netlist is missing or empty (run make ctrl)"
grep -qi '^\.subckt giabo_ctrl ' "$netlist" || fail "$netlist has no .subckt giabo_ctrl"
netlist=$(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")

# Run folder
mkdir -p "$run_dir" || fail "cannot create $run_dir"
rm -f "$run_dir/ctrl_shift.sp" "$run_dir/ngspice.log"
cat > "$run_dir/.spiceinit" <<'EOF'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
EOF

# The deck names the netlist relative to its own folder, so we point the copy
# in the run folder at the netlist under test.
[ "$(grep -cxF "$include_line" "$deck")" -eq 1 ] || fail "$deck does not include the netlist as '$include_line'"
awk -v from="$include_line" -v to=".include $netlist" '$0 == from { print to; next } { print }' \
    "$deck" > "$run_dir/ctrl_shift.sp" || fail "cannot write $run_dir/ctrl_shift.sp"

# Simulate
# No time-out in seconds: the run went past 300 s on an idle core here where earlier runs had
# finished within it, and ngspice stops a stuck transient itself when its step falls too small.
(cd "$run_dir" && ngspice -b ctrl_shift.sp > ngspice.log 2>&1)
status=$?
log=$run_dir/ngspice.log

# Report
passed=0
failed=0
while IFS= read -r line; do
    echo "$line"
    case $line in
        "check "*": pass"*) passed=$((passed + 1)) ;;
        "check "*) failed=$((failed + 1)) ;;
    esac
done < <(grep -E '^check [a-z0-9_]+: |^  [a-z0-9_]+ is ' "$log")

problems=()
[ "$status" -eq 0 ] || problems+=("ngspice exited with status $status")
if grep -qE '^Error|failed!$' "$log"; then
    problems+=("ngspice reported errors: $(grep -E '^Error|failed!$' "$log" | head -3 | tr '\n' ' ')")
fi
summary=$(grep -E '^checks run: [0-9]+, failed: [0-9]+$' "$log" | tail -1)
if [ -z "$summary" ]; then
    problems+=("the deck did not finish its checks")
else
    expected=$(echo "$summary" | sed -E 's/^checks run: ([0-9]+),.*/\1/')
    [ "$expected" -gt 0 ] || problems+=("the deck ran no check")
    [ $((passed + failed)) -eq "$expected" ] || problems+=("found $((passed + failed)) check lines, the deck ran $expected")
fi

for problem in "${problems[@]}"; do
    echo "run_ctrl_shift: FAIL: $problem (log: $log)"
done
failed=$((failed + ${#problems[@]}))
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
