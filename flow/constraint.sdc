# Timing of ctrl_logic against a virtual clock
current_design ctrl_logic

# The logic is combinational, between asynchronous triggers and enable drivers
# whose switch gates follow in about 1 us. We time it against a virtual clock
# of 100 ns, a tenth of that lag, so a decision reaches the drivers well before
# a bank moves. A trigger's output edge takes up to 30 ns of the period (the
# gate-to-gate RC of the control) and the drivers' pull-down up to 50 ns, which
# leaves the logic 20 ns. The period stays on a line of its own because the
# platform takes the synthesis delay target from "set clk_period".
set clk_period 100
create_clock -name vclk -period $clk_period

set_input_delay 30 -clock vclk [all_inputs]
set_output_delay 50 -clock vclk [all_outputs]

# triggers and filters drive like a small inverter, the drivers load 10 fF
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
