#!/usr/bin/env bash
# Self-checking bench of bp_trim (tb/bp_trim_tb.sv) in Icarus Verilog.
# Run from the project root: tb/run_tb.sh. Builds into build/tb/. Prints the bench's output,
# ending with `failures = N` and `checks = N`. Exits non-zero when iverilog or vvp fails or no
# `failures =` line is printed.
set -u
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=build/tb
mkdir -p "$OUT"
rm -f "$OUT/bp_trim_tb.vvp" "$OUT/bp_trim_tb.log" "$OUT/bp_trim_tb.iverilog"
for f in "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"; do
  [ -f "$f" ] || { echo "missing $f" >&2; exit 2; }
done
# The kit's cell models carry specify blocks that Icarus does not simulate; their notices
# ("sorry: ifnone ...") are dropped from the log.
iverilog -g2012 -o "$OUT/bp_trim_tb.vvp" -s bp_trim_tb \
  -l "$CELLS/sg13g2_udp.v" -l "$CELLS/sg13g2_stdcell.v" \
  rtl/bp_trim.sv tb/bp_ring_model.sv tb/bp_trim_tb.sv 2> "$OUT/bp_trim_tb.iverilog"
rc=$?
grep -v 'sorry: ifnone with an edge-sensitive path' "$OUT/bp_trim_tb.iverilog" >&2
[ $rc -eq 0 ] || { echo "iverilog failed" >&2; exit 1; }
timeout 600 vvp -n "$OUT/bp_trim_tb.vvp" > "$OUT/bp_trim_tb.log" 2>&1
rc=$?
cat "$OUT/bp_trim_tb.log"
[ $rc -eq 0 ] || { echo "vvp failed (exit $rc)" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$OUT/bp_trim_tb.log" || { echo "no 'failures =' line" >&2; exit 1; }
grep -Eq '^checks = [0-9]+$' "$OUT/bp_trim_tb.log" || { echo "no 'checks =' line" >&2; exit 1; }
exit 0
