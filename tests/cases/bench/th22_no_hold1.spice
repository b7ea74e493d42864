* Deliberate test bug for the hold bench: the TH22 separate netlist of tests/cases/characterise
* with XN1, the A-gated hold1 NMOS, left out. With A high, B low and Z high, ZB is held by no
* conducting path, so the hold bench must count a lost state. Do not use this netlist for a cell.
* TH22, separate networks, with X instances for ngspice: a test input of the characteriser
*
* Pull-down: set (A.B) in parallel with hold1 (A+B) in series with Z.
* Pull-up: reset (A'.B') in parallel with hold0 (A'+B') in series with Z'.
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th22_separate_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* hold1
XN2 n2 B ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* set
XN3 ZB B n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
XN4 n1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* hold1 feedback
XN5 VSS Z n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* hold0
XP1 ZB A p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
XP2 p2 B ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* reset
XP3 ZB B p1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
XP4 p1 A VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* hold0 feedback
XP5 VDD Z p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
XN6 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP6 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
