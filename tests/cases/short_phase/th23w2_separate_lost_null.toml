# erhyst_th23w2_separate_1 driven from outside a pipeline with phases shorter than its loaded delay
cell = "erhyst_th23w2_separate_1"
corner = "slow_1p08V_125C"
load_pf = 0.1
edge_ps = 50
phases = ["", "A", "", "A", ""]
short_ps = 500
margin = 0.1
lost = "null"
