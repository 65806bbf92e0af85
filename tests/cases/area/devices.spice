* Made-up netlist for tests/test_area.py: one kit device or cell a subcircuit

.subckt one_nmos d g VSS
XM d g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends one_nmos

.subckt nmos_wide d g VSS
XM d g VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends nmos_wide

.subckt nmos_long d g VSS
XM d g VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
.ends nmos_long

.subckt nmos_fingers d g VSS
XM d g VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends nmos_fingers

.subckt nmos_three d g VSS
XM d g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=3
.ends nmos_three

.subckt one_pmos d g VDD
XM d g VDD VDD
+ sg13_lv_pmos w=1u l=0.13u ng=1
.ends one_pmos

.subckt one_cmim a b
XC a b cap_cmim w=10u l=5u
.ends one_cmim

.subckt one_rhigh a b VSS
XR a b VSS rhigh w=0.5u l=10u
.ends one_rhigh

.subckt one_rppd a b VSS
XR a b VSS rppd w=1u l=19u
.ends one_rppd

.subckt one_buf a x VDD VSS
XB x a VDD VSS sg13g2_buf_1
.ends one_buf
