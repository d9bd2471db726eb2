#!/usr/bin/env bash
# Reset test of bp_trim (tb/bp_trim_reset.sv) in Icarus Verilog: prints unknown_outputs = N.
# Run from the project root: tb/run_reset.sh [NETLIST.v]. With a netlist (kit cells, top
# bp_trim) the same test runs on it instead of rtl/bp_trim.sv. Builds into build/tb/. Exits
# non-zero when iverilog or vvp fails or no `unknown_outputs =` line is printed.
exec bash "$(dirname "$0")/icarus.sh" bp_trim_reset '^unknown_outputs = [0-9]+$' -- \
  "${1:-rtl/bp_trim.sv}" model/bp_model.sv tb/bp_trim_bed.sv tb/bp_trim_reset.sv
