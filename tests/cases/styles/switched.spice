* a hand-sized netlist for the switched-capacitance estimate: one device on each switched net
.subckt hand_cell A Z VDD VSS
X0 Z zb VSS VSS sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.1u
X1 zb A VDD VDD sg13_lv_pmos ad=2p pd=4u as=3p ps=5u w=2u l=0.2u
Cw0 Z zb 1f
Cw1 A VSS 5f
.ends hand_cell
