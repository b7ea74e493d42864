# Adder stage: no clock, path bounds only

set_max_delay 4.0 -from [all_inputs] -to [all_outputs]
