#!/usr/bin/env bash
# Self-checking bench of bp_trim (tb/bp_trim_tb.sv) in Icarus Verilog.
# Run from the project root: tb/run_tb.sh. Builds into build/tb/. Prints the bench's output,
# ending with `failures = N` and `checks = N`. Exits non-zero when iverilog or vvp fails or the
# `failures =` or `checks =` line is missing.
exec bash "$(dirname "$0")/icarus.sh" bp_trim_tb '^failures = [0-9]+$' '^checks = [0-9]+$' -- \
  rtl/bp_trim.sv model/bp_model.sv tb/bp_trim_bed.sv tb/bp_trim_tb.sv
