* TH23w2, separate networks
*
* Pull-down: set (A + B.C) in parallel with hold1 (A+B+C) in series with Z.
* Pull-up: reset (A'.B'.C') in parallel with Z' in series with hold0 (A'.(B'+C')).
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th23w2_separate_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* set B.C
MN1 VSS C n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN2 n1 B ZB VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* hold1
MN3 ZB B n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN4 n2 C ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN5 ZB A n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* hold1 feedback
MN6 n2 Z VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* set A
MN7 VSS A ZB VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* reset B, second finger
MP9 p1 B VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* hold0 B'+C'
MP1 VDD C p4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP2 p4 B VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* reset
MP3 VDD B p1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP4 p1 C p2 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP5 p2 A ZB VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* hold0 feedback
MP6 ZB Z p3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* hold0 A'
MP7 p3 A p4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
MN8 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP8 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
