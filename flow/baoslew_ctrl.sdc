current_design baoslew_ctrl

# frame clock, high for the 400 ns amplify phase; run is launched on the falling edge and every
# other register on the rising edge
create_clock -name clk -period 1000 -waveform {0 400} [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# port environment
set_input_transition 0.5 [get_ports {clk en}]
set_load 0.01 [get_ports {run valid}]

# en is asynchronous and reaches only the registers' reset pins. Its fall clears them at any
# time. On its release every register but the synchroniser's first stage has its reset value on
# D, so a release close to a clock edge changes nothing there, and the first stage's metastability
# is resolved by the second. Neither recovery nor removal is therefore timed.
set_false_path -from [get_ports en]

# run goes to the clock generator, which needs it settled before the next amplify phase; valid
# goes to the ADC, which reads it before the amplify phase ends
set_output_delay -clock clk -max 100 [get_ports run]
set_output_delay -clock clk -min 0 [get_ports run]
set_output_delay -clock clk -clock_fall -max 100 [get_ports valid]
set_output_delay -clock clk -clock_fall -min 0 [get_ports valid]
