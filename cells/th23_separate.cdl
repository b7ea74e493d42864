* TH23, separate networks
*
* Pull-down: set (A.B + A.C + B.C, drawn as A.(B+C) + B.C) in parallel with
* hold1 (A+B+C) in series with Z.
* Pull-up: reset (A'.B'.C') in parallel with Z' in series with
* hold0 (A'.B' + A'.C' + B'.C', drawn as A'.(B'+C') + B'.C').
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th23_separate_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* set
MN1 n1 C VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN2 VSS B n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN3 n1 A ZB VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN4 ZB B n3 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN5 n3 C VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* hold1
MN6 ZB C n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN7 n2 B ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN8 ZB A n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* hold1 feedback
MN9 n2 Z VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* hold0
MP1 p4 C VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP2 VDD B p4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP3 p4 A p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP4 p2 B p5 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP5 p5 C VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* reset
MP6 VDD C p1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP7 p1 C VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP8 p1 B p3 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP9 p3 A ZB VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* hold0 feedback
MP10 ZB Z p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
MN10 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP11 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
