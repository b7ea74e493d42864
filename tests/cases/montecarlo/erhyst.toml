# Hold bench of TH22 separate with its mismatch rows, as in signoff/erhyst.toml: the configuration of
# the Monte Carlo report's tests

[[bench]]
name = "hold_th22_separate"
command = "python3 -m erhyst.bench.hold erhyst_th22_separate_1"
cell = "erhyst_th22_separate_1"

[[spec]]
name = "hold_th22_separate_state_losses"
figure = "hold_th22_separate.state_losses"
min = 0
max = 0
unit = "steps"
about = "TH22 separate: partial steps where Z left its held side of VDD/2 in DC"

[[spec]]
name = "hold_th22_separate_step_errors"
figure = "hold_th22_separate.step_errors"
min = 0
max = 0
unit = "steps"
about = "TH22 separate: other steps where Z left or did not reach its side of VDD/2 in DC"

[[spec]]
name = "hold_th22_separate_mc_state_losses"
figure = "hold_th22_separate.state_losses"
min = 0
max = 0
samples = 200
unit = "steps"
about = "TH22 separate under mismatch: partial steps where Z left its held side of VDD/2 in DC"

[[spec]]
name = "hold_th22_separate_mc_step_errors"
figure = "hold_th22_separate.step_errors"
min = 0
max = 0
samples = 200
unit = "steps"
about = "TH22 separate under mismatch: other steps where Z left or did not reach its side of VDD/2 in DC"

[[spec]]
name = "hold_th22_separate_mc_hold_low_max"
figure = "hold_th22_separate.hold_low_max"
max = 0.1
samples = 200
unit = "VDD"
about = "TH22 separate under mismatch: highest Z over VDD in a partial step that holds Z low"

[[spec]]
name = "hold_th22_separate_mc_hold_high_min"
figure = "hold_th22_separate.hold_high_min"
min = 0.9
samples = 200
unit = "VDD"
about = "TH22 separate under mismatch: lowest Z over VDD in a partial step that holds Z high"

[[spec]]
name = "hold_th22_separate_mc_set_threshold_v"
figure = "hold_th22_separate.set_threshold_v"
min = 0.42
max = 0.744
samples = 200
unit = "V"
about = "TH22 separate under mismatch: input voltage at which Z rises through VDD/2 on the last set step"

[[spec]]
name = "hold_th22_separate_mc_reset_threshold_v"
figure = "hold_th22_separate.reset_threshold_v"
min = 0.42
max = 0.744
samples = 200
unit = "V"
about = "TH22 separate under mismatch: input voltage at which Z falls through VDD/2 on the last reset step"

[[spec]]
name = "hold_th22_separate_mc_set_delay_ns"
figure = "hold_th22_separate.set_delay_ns"
max = 1
samples = 200
unit = "ns"
about = "TH22 separate under mismatch: delay from the input to Z rising on the last set step"

[[spec]]
name = "hold_th22_separate_mc_reset_delay_ns"
figure = "hold_th22_separate.reset_delay_ns"
max = 1
samples = 200
unit = "ns"
about = "TH22 separate under mismatch: delay from the input to Z falling on the last reset step"
