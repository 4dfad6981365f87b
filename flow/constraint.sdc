# ==============================================================
# constraint.sdc  Timing of the decimation counter
# ==============================================================
current_design decim_counter

# ------------------------------------------------------------
# Clock
# ------------------------------------------------------------
set period 1179.941
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------
# bs leaves the channel through its buf_2, and the tag's logic drives the rest
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {bs start mode[*] por_n}]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------
# bs, launched at clk falling
# ------------------------------------------------------------
# The channel's bs flop is clocked at clk falling, behind the channel's
# clock gate and clock buffer. From clk falling to bs, both at vdd/2, the
# channel bench (CI, extracted analog blocks, kit cells as schematics, clk
# through 1 kohm, 10 fF on bs) prints bs_delay_ns 1.252 to 1.290 ns at
# ss_cold, 0.776 to 0.794 ns at tt and 0.545 to 0.578 ns at ff_hot. The
# maximum leaves room above for a clock driver slower than the bench's.
# The counter samples bs at clk rising, half a period after its launch.
set_input_delay -clock clk -clock_fall -max 1.90 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0.50 [get_ports bs]

# ------------------------------------------------------------
# start and mode, from the tag's logic at clk rising
# ------------------------------------------------------------
# start also reaches the enable of the first clock gate, whose latch is
# open while clk is low, so it is checked against the next clk rising there.
set_input_delay -clock clk -max 2.00 [get_ports {start mode[*]}]
set_input_delay -clock clk -min 0.20 [get_ports {start mode[*]}]

# ------------------------------------------------------------
# en, to the channel's clock gate at clk rising
# ------------------------------------------------------------
# The channel gates its clock with en in a dlclkp_1, whose GATE setup at
# ss_100C_1v60 is at most 1.35 ns and whose hold is negative.
set_output_delay -clock clk -max  1.40 [get_ports en]
set_output_delay -clock clk -min -0.05 [get_ports en]

# ------------------------------------------------------------
# rst, captured by the channel at clk falling
# ------------------------------------------------------------
# The top's dfsbp_1 retiming flop takes rst at D on clk falling, and its
# inverse at SET_B. At ss_100C_1v60 its D setup is 0.15 ns with sharp edges
# and 0.83 ns for a 2.5 ns edge on D. Its SET_B recovery is below 0.16 ns,
# plus the inverter ahead of SET_B, so 1.0 ns covers both. Its hold is below
# 0.04 ns at ff_n40C_1v95.
set_output_delay -clock clk -clock_fall -max  1.00 [get_ports rst]
set_output_delay -clock clk -clock_fall -min -0.05 [get_ports rst]

# ------------------------------------------------------------
# count and valid, to the tag's logic at clk rising
# ------------------------------------------------------------
# A dfxtp_1 at the far end needs 0.26 to 1.30 ns of setup at ss_100C_1v60
# and less than 0.02 ns of hold at ff_n40C_1v95.
set_output_delay -clock clk -max  1.30 [get_ports {count[*] valid}]
set_output_delay -clock clk -min -0.05 [get_ports {count[*] valid}]

# ------------------------------------------------------------
# por_n
# ------------------------------------------------------------
# The tag's power-on reset asserts the counter at any time and is released
# through the two-flop synchroniser, whose first stage may go metastable by
# design. Its paths are false, and the synchroniser's output is timed as an
# ordinary clocked reset.
set_false_path -from [get_ports por_n]

# check_setup asks a delay of every input, although no path uses this one
set_input_delay -clock clk 0 [get_ports por_n]
