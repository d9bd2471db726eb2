#!/usr/bin/env bash
# Reset test of bp_trim (tb/bp_trim_reset.sv) in Icarus Verilog: prints unknown_outputs = N.
# Run from the project root: tb/run_reset.sh [NETLIST.v]. With a netlist (kit cells, top
# bp_trim) the same test runs on it instead of rtl/bp_trim.sv. Builds into build/tb/. Exits
# non-zero when iverilog or vvp fails or no `unknown_outputs =` line is printed.
set -u
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
DUT=${1:-rtl/bp_trim.sv}
OUT=build/tb
mkdir -p "$OUT"
rm -f "$OUT/bp_trim_reset.vvp" "$OUT/bp_trim_reset.log" "$OUT/bp_trim_reset.iverilog"
for f in "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" "$DUT"; do
  [ -f "$f" ] || { echo "missing $f" >&2; exit 2; }
done
# The kit's cell models carry specify blocks that Icarus does not simulate; their notices
# ("sorry: ifnone ...") are dropped from the log.
iverilog -g2012 -o "$OUT/bp_trim_reset.vvp" -s bp_trim_reset \
  -l "$CELLS/sg13g2_udp.v" -l "$CELLS/sg13g2_stdcell.v" \
  "$DUT" tb/bp_ring_model.sv tb/bp_trim_reset.sv 2> "$OUT/bp_trim_reset.iverilog"
rc=$?
grep -v 'sorry: ifnone with an edge-sensitive path' "$OUT/bp_trim_reset.iverilog" >&2
[ $rc -eq 0 ] || { echo "iverilog failed" >&2; exit 1; }
timeout 600 vvp -n "$OUT/bp_trim_reset.vvp" > "$OUT/bp_trim_reset.log" 2>&1
rc=$?
cat "$OUT/bp_trim_reset.log"
[ $rc -eq 0 ] || { echo "vvp failed (exit $rc)" >&2; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$OUT/bp_trim_reset.log" || { echo "no 'unknown_outputs =' line" >&2; exit 1; }
exit 0
