* TH22, composite networks
*
* Pull-down: majority of A, B and Z, as A.(B+Z) + B.Z.
* Pull-up: the dual, (A'+B'.Z').(B'+Z').
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th22_composite_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* pull-down, B+Z next to VSS, two B fingers
MN1 m1 Z VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN2 VSS B m1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN3 m1 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* pull-down, B.Z branch
MN4 VSS Z m2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN5 m2 B ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* pull-down, A in series with B+Z, two fingers
MN6 ZB A m1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN7 m1 A ZB VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* pull-up, B'+Z' next to VDD
MP1 q1 Z VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP2 VDD B q1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* pull-up, B'.Z' branch
MP3 q1 Z q2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP4 q2 B ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* pull-up, A' in parallel with B'.Z'
MP5 ZB A q1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* output inverter
MN8 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP6 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
