# ------------------------------------------------------------------------------
# coeffshift_ctrl.sdc : clocks, crossing and port budgets
# ------------------------------------------------------------------------------

current_design coeffshift_ctrl

# signoff's port-budget helpers lie beside its executable
set signoff_bin [auto_execok signoff]
while {[file type $signoff_bin] eq "link"} {
    set signoff_bin [file join [file dirname $signoff_bin] [file readlink $signoff_bin]]
}
source [file join [file dirname [file dirname $signoff_bin]] sdc.tcl]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk    -period 8.0 [get_ports clk]
create_clock -name rx_clk -period 4.0 [get_ports rx_clk]

# Period jitter of the controller's PLL and of the strobe that rx_clk is
# divided from
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

# 5 % on cells and nets, early and late, at both corners
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# ------------------------------------------------------------------------------
# FIFO crossing
# ------------------------------------------------------------------------------

# clk and rx_clk come from different sources with no fixed phase, so every
# path between them is a crossing. Each keeps a bound on its datapath alone,
# and hold across the two clocks has no meaning and is left out.

# Exception: the Gray pointers are sampled by a synchroniser. Each bit must
# reach the first stage within one rx_clk period, so that the bits of one
# pointer never straddle two steps.
set write_pointer_first [get_cells {fifo.write_pointer_sync.first*}]
set read_pointer_first  [get_cells {fifo.read_pointer_sync.first*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks rx_clk] -to $write_pointer_first
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk]    -to $read_pointer_first
set_false_path -hold -from [get_clocks rx_clk] -to $write_pointer_first
set_false_path -hold -from [get_clocks clk]    -to $read_pointer_first

# Exception: a memory word is written at the rx_clk edge that steps the write
# pointer, and read_data loads it only once that pointer has passed both
# stages of its synchroniser, at least two clk periods later. One clk period
# bounds the read path with half of that to spare. Short of an overflow,
# which is flagged, the word is not written again before the read pointer
# has moved past it and crossed back, so hold is not checked.
set memory_words [get_cells {fifo.memory*}]
set read_words   [get_cells {fifo.read_data*}]
set_max_delay 8.0 -ignore_clock_latency -from $memory_words -to $read_words
set_false_path -hold -from $memory_words -to $read_words

# Exception: the overflow flag is one sticky bit, taken into clk by a
# two-flop synchroniser. A capture one cycle late changes nothing, and the
# bound keeps its route as short as the pointers'.
set overflow_first [get_cells {overflow_sync.first*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks rx_clk] -to $overflow_first
set_false_path -hold -from [get_clocks rx_clk] -to $overflow_first

# Exception: the flag's clear is a toggle on clk, taken into rx_clk by a
# two-flop synchroniser, with the same bound.
set clear_first [get_cells {fifo.clear_sync.first*}]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to $clear_first
set_false_path -hold -from [get_clocks clk] -to $clear_first

# rst_n, clocked on clk, also releases the rx_clk reset synchroniser, which
# takes the release into rx_clk. It is timed against the nearest edges of
# the two clocks, because a clocked port keeps its recovery and removal
# checks.

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

set register_inputs    [get_ports {reg_addr* reg_wdata* reg_we}]
set register_outputs   [get_ports {reg_rdata*}]
set controller_inputs  [get_ports {rst_n}]
set controller_outputs [get_ports {word* train_done cal_fail train_fail* prbs_errors* pattern*}]
set analog_inputs      [get_ports {rx_data* rx_err*}]
set analog_outputs     [get_ports {thr_code_* vcal_code* cal_en dly_code*}]

set on_clk    [at_mean_arrival clk]
set on_rx_clk [at_mean_arrival rx_clk]

# Register port of the memory controller: reg_addr leaves a controller flop
# beside the block (0.6 ns clock to output at the slow corner, 0.9 ns of
# route), and the controller captures reg_rdata at the next edge (0.6 ns of
# route, 0.4 ns of setup), so the combinational read owns the rest of clk.
# At the fast corner its outputs hold at least 0.3 ns, and its inputs need
# 0.2 ns of hold and skew.
set_input_delay  {*}$on_clk -max  1.5 $register_inputs
set_input_delay  {*}$on_clk -min  0.3 $register_inputs
set_output_delay {*}$on_clk -max  1.0 $register_outputs
set_output_delay {*}$on_clk -min -0.2 $register_outputs

# Memory controller on clk, registered at both ends: rst_n and the word
# stream cross the controller's own logic, 2.5 ns each way.
set_input_delay  {*}$on_clk -max  2.5 $controller_inputs
set_input_delay  {*}$on_clk -min  0.3 $controller_inputs
set_output_delay {*}$on_clk -max  2.5 $controller_outputs
set_output_delay {*}$on_clk -min -0.2 $controller_outputs

# Analog top on rx_clk: the deserialisers load half a word before rx_clk rises
# (clk_div), so rx_data and rx_err move 1.5 to 2.0 ns after its edge. The
# load flops and the route add up to 0.5 ns, and rx_clk's own route can take
# 0.5 ns off the earliest.
set_input_delay  {*}$on_rx_clk -max 2.5 $analog_inputs
set_input_delay  {*}$on_rx_clk -min 1.0 $analog_inputs

# Analog top on clk: the codes and cal_en feed DACs, the strobe delay and the
# cal muxes, which no clock samples. Half a clk period bounds their route and
# the skew between the bits of one code.
set_output_delay {*}$on_clk -max 4.0 $analog_outputs
set_output_delay {*}$on_clk -min 0.0 $analog_outputs
