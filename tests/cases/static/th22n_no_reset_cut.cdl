* Deliberate test bug for the static check: the TH22n separate schematic
* without the series reset device MN7 in the pull-down, its foot f joined
* to VSS. With RST high the reset pull-up MP7 fights the set and hold1
* networks, so ZB must be reported short at RST=1 wherever they conduct.
* Do not use this netlist for a cell.
*
* TH22n, separate networks with an active-high reset
*
* Pull-down: set (A.B) in parallel with hold1 (A+B) in series with Z,
* both cut from VSS by an NMOS gated by RSTB.
* Pull-up: reset (A'.B') in parallel with hold0 (A'+B') in series with Z',
* and a PMOS gated by RSTB that forces ZB high while RST is high.
* Device order follows the diffusion order of the layout.

.SUBCKT erhyst_th22n_separate_1 A B RST Z VDD VSS
*.PININFO A:I B:I RST:I Z:O VDD:B VSS:B
* RST inverter
MN8 RSTB RST VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* set
MN3 ZB B n1 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
MN4 n1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1
* hold1 feedback
MN5 VSS Z n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* hold1
MN1 n2 A ZB VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MN2 ZB B n2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
* RST inverter
MP8 RSTB RST VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* reset pull-up
MP7 VDD RSTB ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* reset
MP3 ZB B p1 VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
MP4 p1 A VDD VDD sg13_lv_pmos w=1.06u l=130.00n ng=1
* hold0 feedback
MP5 VDD Z p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* hold0
MP1 p2 A ZB VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MP2 ZB B p2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
* output inverter
MN6 Z ZB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP6 Z ZB VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ENDS
