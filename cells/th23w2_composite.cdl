* TH23w2, composite networks
*
* Pull-down: A, or at least two of B, C and Z, as A + B.(C+Z) + C.Z.
* Pull-up: the dual, A'.(B' + C'.Z').(C'+Z').
* Series devices are reordered for the diffusion: the pull-up runs C'+Z' at VDD, then
* B' + Z'.C', then A' at ZB, and the pull-down C.Z branch has Z at ZB.
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th23w2_composite_1 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* pull-down, A
MN1 ZB A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* pull-down, C+Z under B
MN2 VSS C n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN3 n1 Z VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* pull-down, C.Z branch
MN4 VSS C n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN5 n2 Z ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* pull-down, B in series with C+Z
MN6 ZB B n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* pull-up, A' at ZB
MP1 ZB A p2 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* pull-up, C'.Z' branch
MP2 p2 C p3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP3 p3 Z p1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* pull-up, C'+Z' at VDD
MP4 p1 C VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP5 VDD Z p1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* pull-up, B' in parallel with C'.Z'
MP6 p1 B p2 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* pull-up, second B' and C' fingers
MP8 p2 B p1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP9 p1 C VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* output inverter
MN7 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP7 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
