# sustileclock_ctrl constraints
# Units are the asap7 Liberty's: ps and fF.

current_design sustileclock_ctrl

# Clocks
set ref_period 4000
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# clk_div runs up to the DCO's highest frequency over N = 12, 9.6 GHz / 12 during a band search.
set div_period 1250
create_clock -name clk_div -period $div_period [get_ports clk_div]

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# The watchdog's only crossing is a toggle into a two-flop synchroniser on clk_div, and the
# reference-loss flag returns through a two-flop synchroniser on clk_ref.
set_clock_groups -asynchronous -group clk_ref -group clk_div

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# TDC word
# The word is final within the span (356 ps at slow, about 430 ps with doubled wire loads by the ratio
# of the last wire-load run) plus 182 ps from the last sample after the leading edge, for any lag under
# half a period. It is captured on the falling edge.
set_input_delay -max 650 -clock clk_ref [get_ports {tdc_q[*] tdc_sign}]
set_input_delay -min 0 -clock clk_ref [get_ports {tdc_q[*] tdc_sign}]

# Register port and reset, from registers on clk_ref
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] rst_n}]
set_input_delay -max [expr 0.2 * $ref_period] -clock clk_ref $apb_inputs
set_input_delay -min 0 -clock clk_ref $apb_inputs

# Outputs
# The DCO codes and divider settings reach kit inverters at the analog ports; the bus and the lock
# flag go to registers on clk_ref.
set_output_delay [expr 0.2 * $ref_period] -clock clk_ref [all_outputs]
