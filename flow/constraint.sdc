# ============================================================================
# constraint.sdc         Timing constraints of the lap counter
# ============================================================================

current_design lap_counter

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# LAPCLK at the fastest lap that the period row allows (5 ns), SMP at 1 MHz
set lap_period    5.0
set sample_period 1000.0

create_clock -name lapclk -period $lap_period    [get_ports lapclk]
create_clock -name smp    -period $sample_period [get_ports smp]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Ports on SMP
# ----------------------------------------------------------------------------

# The sampler's latched taps change within 1 ns of SMP. CLR comes from CLK
# through the phase generator, and EN and THRESH from the SoC on CLK. RESP,
# OVERFLOW and COUNT must be valid 20 ns after CLK rises, and the SoC reads
# them on the next rise.
set sample_outputs [get_ports {resp overflow count[*]}]

set_input_delay  -clock smp -max 1.0 [get_ports {taps[*]}]
set_input_delay  -clock smp -min 0.0 [get_ports {taps[*]}]
set_input_delay  -clock smp      0.0 [get_ports {thresh[*] clr en}]
set_output_delay -clock smp -max [expr {$sample_period - 20.0}] $sample_outputs
set_output_delay -clock smp -min 0.0                             $sample_outputs

# ----------------------------------------------------------------------------
# HALT
# ----------------------------------------------------------------------------

# HALT resets the ring through the phase generator and must reach it within
# one lap
set_output_delay -clock lapclk -max 0.0 [get_ports halt]
set_output_delay -clock lapclk -min 0.0 [get_ports halt]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# The capture on SMP reads the Gray count while the ring may still run. The
# crossing is bounded at one lap without clock latency and has no hold check,
# so its bits arrive within one count of each other and a capture that meets
# a count in flight is off by at most one.
set_max_delay $lap_period -ignore_clock_latency -from [get_clocks lapclk] -to [get_clocks smp]
set_false_path -hold -from [get_clocks lapclk] -to [get_clocks smp]

# THRESH moves only in the reset phase, while CLR holds the lap flops
# cleared, and like CHAL is stable from 50 ns before CLK falls. Its path into
# the halt compare is bounded at those 50 ns instead of a lap.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports {thresh[*]}] -to [get_clocks lapclk]
set_false_path -hold -from [get_ports {thresh[*]}] -to [get_clocks lapclk]

# CLR and EN clear the flops asynchronously. The ring starts one starved fall
# after CLR falls, and LAPCLK first rises after edge B has crossed five more
# stages, so the release is bounded at half the fastest lap and has no
# removal check.
set_max_delay [expr {$lap_period / 2}] -ignore_clock_latency \
    -from [get_ports {clr en}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {clr en}]
