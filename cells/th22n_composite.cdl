* TH22n, composite networks with an active-high reset
*
* Pull-down: majority of A, B and Z, as A.(B+Z) + B.Z, cut from VSS by an
* NMOS gated by RSTB.
* Pull-up: the dual, (A'+B'.Z').(B'+Z'), and a PMOS gated by RSTB that
* forces ZB high while RST is high.
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th22n_composite_1 A B RST Z VDD VSS
*.PININFO A:I B:I RST:I Z:O VDD:B VSS:B
* pull-down, A in series with B+Z
MN5 m1 A ZB VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* pull-down, B.Z branch to the foot
MN4 ZB B m2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN3 m2 Z f VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* pull-down, B+Z branch to the foot
MN1 f Z m1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN2 m1 B f VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* reset cut
MN7 f RSTB VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* RST inverter, NMOS
MN8 VSS RST RSTB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* pull-up, A' in parallel with B'.Z'
MP5 ZB A q1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* pull-up, B'+Z' next to VDD
MP2 q1 B VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP1 VDD Z q1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* pull-up, B'.Z' branch
MP3 q1 Z q2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP4 q2 B ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* reset pull-up
MP7 ZB RSTB VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* RST inverter, PMOS
MP8 VDD RST RSTB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
MN6 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP6 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
