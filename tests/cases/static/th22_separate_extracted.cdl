* TH22 separate cell in the form of an extracted netlist, written for the
* static check tests. Wire resistors split ZB into three pieces and n2 into
* two, and parasitic capacitors hang on the nets. The cell must pass.

.SUBCKT erhyst_th22_separate_1 VSS VDD A B Z
*.PININFO A:I B:I Z:O VDD:B VSS:B
X0 ZB A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n2__1 B ZB VSS sg13_lv_nmos w=0.74u l=0.13u
X2 ZB B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 VSS Z n2__1 VSS sg13_lv_nmos w=0.74u l=0.13u
X5 ZB__1 A p2 VDD sg13_lv_pmos w=1.12u l=0.13u
X6 p2 B ZB__1 VDD sg13_lv_pmos w=1.12u l=0.13u
X7 ZB__1 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X8 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X9 VDD Z p2 VDD sg13_lv_pmos w=1.12u l=0.13u
X10 Z ZB__2 VSS VSS sg13_lv_nmos $ output inverter
+ w=0.74u l=0.13u
X11 Z ZB__2 VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
R0 ZB ZB__1 12.5
R1 ZB__1 ZB__2 8.1
R2 n2 n2__1 3.2
C0 ZB VSS 0.5f
C1 ZB__1 VSS 0.31f
C2 ZB__2 VDD 0.22f
C3 n2 VSS 0.18f
C4 Z VSS 0.64f
C5 p2 VDD 0.2f
.ENDS
