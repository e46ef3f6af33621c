current_design astgate_seq

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# pwm_in is timed as a clock of two clk periods that rises with clk at the ports. As a plain
# input it would reach the latch enable and the AND only as data, and OpenSTA would check
# neither. The fall is placed at 90 % duty, the tightest case of the range, because the latch
# then has only the 1 ns low time to pass a new request to the AND before the next rise.
create_clock -name pwm_in -period [expr {2 * $clk_period}] -waveform {0.0 9.0} [get_ports pwm_in]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs from the controller
set inputs [get_ports {rst_n shed wake}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs

set_output_delay -clock clk -max 2.0 [get_ports pd]
set_output_delay -clock clk -min 0.0 [get_ports pd]

# OpenSTA infers a clock-gating check only where the gated clock reaches a clock pin, and pwm
# reaches none, so this delay stands for the check at the AND: pass must settle before pwm_in
# rises. Taken at the port, it also charges the AND and the output buffer to pass, which errs on
# the safe side. The driver samples nothing on pwm, and pass moves only while the latch is open
# with pwm_in low, so the port gets no minimum delay. One would only time pwm_in against its own
# edge through the AND.
set_output_delay -clock pwm_in -max 0.0 [get_ports pwm]

# The reset gates the latch enable with pwm_in. Its assertion clears pass at any time by design
# and cuts the pulse in flight, and at its release pass_request is still held low, so the latch
# keeps 0 whichever edge comes first. Only the hold checks of rst_n against pwm_in are dropped.
set_false_path -hold -from [get_ports rst_n] -to [get_clocks pwm_in]
