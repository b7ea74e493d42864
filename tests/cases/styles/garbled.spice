* a device line cut short
.subckt hand_cell A Z VDD VSS
X0 Z zb VSS
.ends hand_cell
