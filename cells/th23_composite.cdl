* TH23, composite networks
*
* Pull-down: conducts when at least two of A, B, C and Z are high, as
* (C + Z + A.B).(A + B + C.Z); the two blocks are drawn in that order from ZB,
* the reverse of (A + B + C.Z).(C + Z + A.B).
* Pull-up: the dual, A'.B'.(C' + Z') + C'.Z'.(A' + B'); the first branch is drawn
* B' from VDD, then A', then C' + Z'. Its B'.A' chain has a second copy in parallel,
* with its own middle node q3b, drawn past Z' in PMOS-only columns.
* Hold-only devices are 300n: C and Z of C.Z and the parallel Z in the pull-down,
* the four of C'.Z'.(A' + B') and the parallel Z' in the pull-up.
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th23_composite_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* pull-down, C + Z + A.B next to ZB
MN1 ZB A m2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN2 m2 B m1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN3 m1 Z ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN4 ZB C m1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* pull-down, A + B + C.Z next to VSS
MN5 m1 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN6 VSS A m1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN7 m1 C m3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN8 m3 Z VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* pull-up, C'.Z'.(A' + B') branch
MP1 q2 A ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP2 ZB B q2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP3 q2 Z q1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP4 q1 C VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* pull-up, B'.A'.(C' + Z') branch
MP5 VDD B q3 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP6 q3 A q4 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP7 q4 C ZB VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP8 ZB Z q4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* pull-up, second B'.A' chain to q4
MP9 q4 A q3b VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP10 q3b B VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* output inverter
MN9 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP11 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
