# OGRIS demonstrator: clk (phi1) and, with the latches, phi2: two non-overlapping phases.
set clk_period 10.0
create_clock -name clk -period $clk_period -waveform {0 4.0} [get_ports clk]
if {[llength [get_ports -quiet phi2]]} {
  create_clock -name phi2 -period $clk_period -waveform {5.0 9.0} [get_ports phi2]
}
set ins [all_inputs -no_clocks]
set_input_delay 1.0 -clock clk $ins
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
