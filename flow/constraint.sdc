# ============================================================================
# constraint.sdc   clocks and port timing of duffel_logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# WCLK and TCLK come from one reference and rise together at time zero.
create_clock -name WCLK -period 16.0 -waveform {0 8.0} [get_ports WCLK]
create_clock -name TCLK -period 2.0  -waveform {0 1.0} [get_ports TCLK]
create_clock -name RCLK -period 4.0  -waveform {0 2.0} [get_ports RCLK]

# RCLK is the data clock divided by four and moves with the interpolator
# code, so it has no fixed phase to the reference. The read words cross
# in rx_fifo (Gray pointers) and the code epoch in rx_capture's
# synchroniser, whose first stage is on RCLK's falling edge.
set_clock_groups -asynchronous -group {WCLK TCLK} -group {RCLK}

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]
set_clock_transition 0.10 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Read data from the demux
# ----------------------------------------------------------------------------
# The 16 demux outputs hold still for a window around each RCLK rise. The
# demux bench (schematic, typical and slow, edge phase 0 and +-47 ps) put
# the last change at least 2.038 ns before the rise and the first at least
# 1.603 ns after it, a window of 3.649 ns. Both sides are shrunk by 0.70 ns,
# to the 2.25 ns window that the divider guarantees: changes come at most
# 1.34 ns before the rise (maximum delay 4 - 1.34) and at least 0.90 ns
# after it (minimum delay).
set rx_setup_side [expr {2.038 - 0.70}]
set rx_hold_side  [expr {1.603 - 0.70}]
set rx_ports [get_ports {RX_DATA[*] RX_EDGE[*]}]
set_input_delay -clock RCLK -max [expr {4.0 - $rx_setup_side}] $rx_ports
set_input_delay -clock RCLK -min $rx_hold_side $rx_ports

# ----------------------------------------------------------------------------
# Write nibbles into ser4
# ----------------------------------------------------------------------------
# ser4 takes each nibble and its enables on the TCLK edge a full cycle
# after the launch, so the outputs must settle its setup before that edge
# and hold still for its hold after the launching edge. Its input register,
# measured at its pins against TCLK (bench ser4_timing, schematic), still
# takes data that change 26.1 ps after the edge (fast) and needs it held
# 115.8 ps after the edge (slow). Each side gets 150 ps more for the
# register's clock-to-output push-out near the limit and the TCLK wire from
# the logic to ser4.
set ser4_setup [expr {-0.026 + 0.150}]
set ser4_hold  [expr {0.116 + 0.150}]
set tx_ports [get_ports {TX_*}]
set_output_delay -clock TCLK -max $ser4_setup $tx_ports
set_output_delay -clock TCLK -min [expr {-$ser4_hold}] $tx_ports

# tx_gearbox's shift registers take the word register only while load is
# high, which is the third TCLK cycle after the WCLK edge that wrote it, and
# the word register changes only on WCLK edges, eight TCLK cycles apart.
# The hold check stays on the launching edge.
set word_registers [get_cells {u_tx_gearbox.word_data* u_tx_gearbox.word_strobe*}]
set shift_registers [get_cells {u_tx_gearbox.*_shift*}]
set_multicycle_path 3 -setup -from $word_registers -to $shift_registers
set_multicycle_path 2 -hold  -from $word_registers -to $shift_registers

# The word boundary is taken from rising samples of word_toggle and
# word_toggle_n only, so a falling sample may arrive one TCLK cycle late.
set toggle_samplers [get_pins {u_tx_gearbox.toggle_seen*/D}]
set_multicycle_path 2 -setup -fall_to $toggle_samplers
set_multicycle_path 1 -hold  -fall_to $toggle_samplers

# ----------------------------------------------------------------------------
# Controller registers
# ----------------------------------------------------------------------------
# The controller runs on WCLK and gets 30 % of the word clock each way.
# REG_RDATA is decoded from REG_ADDR without a register, which leaves
# 6.4 ns for the read multiplexer.
set reg_inputs [get_ports {REG_WE REG_ADDR[*] REG_WDATA[*]}]
set reg_outputs [get_ports {REG_RDATA[*]}]
set_input_delay  -clock WCLK -max 4.8 $reg_inputs
set_input_delay  -clock WCLK -min 1.0 $reg_inputs
set_output_delay -clock WCLK -max 4.8 $reg_outputs
set_output_delay -clock WCLK -min 0.0 $reg_outputs

# ----------------------------------------------------------------------------
# Asynchronous and slow ports
# ----------------------------------------------------------------------------
# RST_N is released through a reset synchroniser in each clock domain.
set_false_path -from [get_ports RST_N]

# GATE_OPEN comes from dqs_gate at any phase and enters a two-stage
# synchroniser on WCLK.
set_false_path -from [get_ports GATE_OPEN]

# pi6 takes a new code only when two successive edges of its own output
# see the same code, so the code lines need no hold. The settle time in
# rx_capture books 1.6 ns for them after the WCLK edge that moves the code
# and its epoch. Both registers hang on one WCLK tree, so the bound counts
# from their clock pins.
set code_ports [get_ports {CODE_DATA[*] CODE_EDGE[*]}]
set_max_delay 1.6 -ignore_clock_latency -to $code_ports
set_false_path -hold -to $code_ports

# GATE_EN changes at most once a word and dqs_gate acts on it without a
# clock, so it is held to half a word.
set_max_delay 8.0 -to [get_ports GATE_EN]
set_false_path -hold -to [get_ports GATE_EN]

# The driver and termination codes are register settings that stay put
# during a burst.
set_false_path -to [get_ports {DRV_CODE[*] ODT_CODE[*]}]
