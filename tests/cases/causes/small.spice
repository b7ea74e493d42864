* small cell for the edit tests, in the form that Magic extracts
.subckt small A B Z VDD VSS
X0 zb A n1 VSS sg13_lv_nmos ad=0.12p pd=1.02u as=0.11p ps=1.02u w=0.64u l=0.13u pre_layout=0
X1 n1 B VSS VSS sg13_lv_nmos ad=0.11p pd=1.02u as=0.12p ps=1.02u w=0.64u l=0.13u pre_layout=0
X2 n1 Z zb VSS sg13_lv_nmos ad=61.5f pd=0.71u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 VDD B p1 VDD sg13_lv_pmos ad=0.2p pd=1.44u as=0.2p ps=1.44u w=1.06u l=0.13u pre_layout=0
X4 p1 A zb VDD sg13_lv_pmos ad=0.2p pd=1.44u as=0.19p ps=1.47u w=1.06u l=0.13u pre_layout=0
X5 Z zb VSS VSS sg13_lv_nmos ad=0.3885p pd=2.53u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 Z zb VDD VDD sg13_lv_pmos ad=0.588p pd=3.29u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A zb 6.8e-16
Cw1 zb Z 4.7e-16
Cw2 VDD zb 3.9e-16
Cw3 n1 VSS 2.9e-16
.ends small
