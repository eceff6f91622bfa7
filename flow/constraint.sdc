# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of tdc_logic
# ----------------------------------------------------------------------------

# ---- clocks --------------------------------------------------------------------
set clk_period 4.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The start and stop flags are clocked by the pins themselves through the
# calibration multiplexers, so each pin is a clock of its own, asynchronous
# to clk. The calibration edges from c1 and c2 are not timed as clocks.
create_clock -name start -period $clk_period [get_ports start]
create_clock -name stop  -period $clk_period [get_ports stop]

# ---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ---------------------------------------------------------
# The pins arrive through pad buffers, cmp through the comparator's buf_1.
# The window enables drive the core's window inverters over about 36 fF of
# wiring.
set windows [get_ports {pre_en az_en dn_en up_en st_en}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
set_load 0.010 [all_outputs]
set_load 0.050 $windows

# ---- inputs --------------------------------------------------------------------
# rst_n and cal come from pad buffers and are asynchronous, so they keep the
# setup (recovery) bound of their input delay and have no hold check. cmp
# comes from the comparator latch, which switches after the falling edge, and
# is given 1.0 ns of the half period.
set async_inputs [get_ports {rst_n cal}]
set_input_delay -clock clk -max 1.0 $async_inputs
set_input_delay -clock clk -min 0.2 $async_inputs
set_false_path -hold -from $async_inputs

set_input_delay -clock clk -clock_fall -max 1.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports cmp]

# ---- outputs -------------------------------------------------------------------
# The code and status go to pad buffers. The windows are not captured in the
# core, and their edges get all but 0.5 ns of the period, left to the core's
# window drivers.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max 0.5 $windows

# ---- crossings -----------------------------------------------------------------
# The flags are set by start and stop, armed and cleared from clk and read
# by the synchronisers. Every crossing keeps a bound of half a period without
# clock latency and has no hold check, because the pins' edges may fall
# anywhere in the clk period.
foreach from {clk start stop} {
  foreach to {clk start stop} {
    if {$from ne $to} {
      set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency \
        -from [get_clocks $from] -to [get_clocks $to]
      set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
    }
  }
}
