current_design dacq_decision

set clk_period 20.0
set crossing_ns 1.0     ;# a detection this close to a boundary may count in either bit
set settle_ns 4.0       ;# HIT and BIT valid this long after a boundary

# CLOCKS
create_clock -name clk -period $clk_period [get_ports CLK]

# Each event latch is a toggle flop clocked by its own DET. Detections are not
# periodic, so the period here only times the toggle flop's own loop.
for {set channel 0} {$channel < 4} {incr channel} {
    create_clock -name det$channel -period $clk_period [get_ports "DET\[$channel\]"]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DETECTION CROSSINGS
# Each flag is sampled by exactly one flop (seen), and the toggle flops read seen back.
# Both directions are bounded so that an edge more than crossing_ns from a boundary
# falls in its own bit. Their hold checks are dropped because DET has no phase
# relation to CLK.
set_max_delay $crossing_ns -from [get_clocks {det0 det1 det2 det3}] -to [get_clocks clk]
set_max_delay $crossing_ns -from [get_clocks clk] -to [get_clocks {det0 det1 det2 det3}]
set_false_path -hold -from [get_clocks {det0 det1 det2 det3}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {det0 det1 det2 det3}]

# ASYNCHRONOUS INPUTS
# KSEL enters through a two-flop synchroniser.
set_false_path -from [get_ports {KSEL[*]}]

# Reset is asserted and released with DET idle, when every flop but the KSEL
# synchroniser reloads its reset value, so its recovery is not timed.
set_false_path -from [get_ports RST_N]

# OUTPUTS
# HIT and BIT are decoded from seen, seen_last and ksel_used after each boundary.
set_output_delay [expr {$clk_period - $settle_ns}] -clock clk [get_ports {BIT HIT[*]}]
set_load 0.01 [all_outputs]
