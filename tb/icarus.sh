#!/usr/bin/env bash
# One Icarus Verilog run with the kit's standard-cell models, for tb/run_tb.sh and tb/run_reset.sh.
#   tb/icarus.sh TOP PATTERN... -- SOURCE...
# Builds TOP from the SOURCEs into build/tb/, runs it, prints its log. Exits non-zero when a file
# is missing, iverilog or vvp fails, or the log has no line matching each PATTERN (egrep).
set -u
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=build/tb
TOP=$1; shift
patterns=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do patterns+=("$1"); shift; done
[ $# -gt 1 ] || { echo "usage: tb/icarus.sh TOP PATTERN... -- SOURCE..." >&2; exit 2; }
shift
mkdir -p "$OUT"
rm -f "$OUT/$TOP.vvp" "$OUT/$TOP.log" "$OUT/$TOP.iverilog"
for f in "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" "$@"; do
  [ -f "$f" ] || { echo "missing $f" >&2; exit 2; }
done
# The kit's cell models carry specify blocks that Icarus does not simulate; their notices
# ("sorry: ifnone ...") are dropped from the log.
iverilog -g2012 -o "$OUT/$TOP.vvp" -s "$TOP" \
  -l "$CELLS/sg13g2_udp.v" -l "$CELLS/sg13g2_stdcell.v" "$@" 2> "$OUT/$TOP.iverilog"
rc=$?
grep -v 'sorry: ifnone with an edge-sensitive path' "$OUT/$TOP.iverilog" >&2
[ $rc -eq 0 ] || { echo "iverilog failed" >&2; exit 1; }
timeout 600 vvp -n "$OUT/$TOP.vvp" > "$OUT/$TOP.log" 2>&1
rc=$?
cat "$OUT/$TOP.log"
[ $rc -eq 0 ] || { echo "vvp failed (exit $rc)" >&2; exit 1; }
for p in "${patterns[@]}"; do
  grep -Eq "$p" "$OUT/$TOP.log" || { echo "no line matching '$p'" >&2; exit 1; }
done
exit 0
