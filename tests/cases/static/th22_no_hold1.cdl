* Deliberate test bug for the static check: the TH22 separate schematic
* with device MN3 (the A-gated hold1 NMOS) left out. ZB must be reported
* floating at A=1 B=0 Z=1. Do not use this netlist for a cell.
*
* TH22, separate networks
*
* Pull-down: set (A.B) in parallel with hold1 (A+B) in series with Z.
* Pull-up: reset (A'.B') in parallel with hold0 (A'+B') in series with Z'.
* The set network has two A.B branches, the second of NMOS-only columns with a narrow A.
* Z sits next to ZB in hold1 and next to VDD in hold0.
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th22_separate_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* set
MN1 ZB B n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN2 n1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* hold1
MN4 n2 B VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* set, second branch
MN5 VSS B n3 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN6 n3 A ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* hold1 feedback
MN7 ZB Z n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* reset
MP1 VDD B p1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP2 p1 A ZB VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* hold0
MP3 ZB A p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP4 p2 B ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* hold0 feedback
MP5 p2 Z VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
MN8 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP6 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
