# bp_trim: timing constraints (REFCLK 32 MHz; ring tap 5 up to ring_fmax_mhz, timed 10 % above it).
current_design bp_trim

# The ring's fastest frequency, MHz: code 0 at ff_cold, the fastest ring of any corner.
# 770 MHz, above what the line gives there: 731.4 MHz on the extraction (bench ring and bench
# range, hand runs 2026-12-25). ring_clk is timed at this plus 10 % (design review F9): 847 MHz.
set ring_fmax_mhz 770.0

set ref_period 31.25
set io_frac    0.2

# REFCLK; the search runs on it through the clock gate sg13g2_lgcp_1.
create_clock -name refclk -period $ref_period [get_ports clk]
# Tap 5 of the ring: about 110 MHz at the trim point, up to ring_fmax_mhz at code 0 at ff_cold;
# timed at that plus 10 %. It clocks the toggle flop u_rdiv and the two stop retiming flops
# (both in the core, u_core, which synthesis flattens: the names are matched with a leading *).
set ring_period [expr {1000.0 / (1.10 * $ring_fmax_mhz)}]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]
# The toggle flop's output clocks the counter at half the ring frequency.
create_generated_clock -name ring_div -source [get_ports ring_clk] -divide_by 2 \
    [get_pins *u_rdiv/Q]
# The start catcher is clocked by the start edge itself.
create_clock -name start -period $ref_period [get_ports start]
# The three clocks are unrelated: req enters REFCLK through two flops, the stop request the
# ring_clk domain through two flops and back through two, and the count is read 4 REFCLK
# cycles after the ring has stopped. ring_div belongs to ring_clk (no path joins the two).
set_clock_groups -asynchronous -group {refclk} -group {ring_clk ring_div} -group {start}

# rst_n and en clear the logic asynchronously; they are released while the gated clock is stopped.
set_false_path -from [get_ports {rst_n en}]

set_input_delay  [expr {$ref_period * $io_frac}] -clock refclk [get_ports {target[*]}]
set_output_delay [expr {$ref_period * $io_frac}] -clock refclk \
    [get_ports {code[*] ring mute busy done range_err}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05
