# Encoder constraints

current_design encoder

# Sampling clock, virtual
create_clock -name sample -period 4.0

# Rails of the SR latches
# The arrival and slew are the worst rail delay and slew of the latency bench on the extracted slice
# (signoff sim latency on commit 6fe96ab): 0.6787 ns and 0.0649 ns at ss_cold, 0.3602 ns and 0.0394 ns
# at ff_hot. The ff_hot figures are taken at 8 mV of overdrive, so a larger input reaches the encoder
# some tens of ps earlier, which the hold slack covers many times over.
set_input_delay -max 0.6787 -clock sample [all_inputs]
set_input_delay -min 0.3602 -clock sample [all_inputs]
set_input_transition -max 0.0649 [all_inputs]
set_input_transition -min 0.0394 [all_inputs]

# Feedback DAC, sampling D on the falling edge at 2.0 ns
# The DAC is outside the IP and states no hold time. D must stay for 0.5 ns after the edge, against at
# most 0.06 ns that the kit's dfxtp_1 asks at either corner with clock and data edges up to 0.5 ns.
set_load 0.020 [all_outputs]
set_output_delay -max 0.0 -clock sample -clock_fall [all_outputs]
set_output_delay -min -0.5 -clock sample -clock_fall [all_outputs]
