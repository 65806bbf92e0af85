* Made-up netlist for tests/test_area.py: two levels below the top, passives and kit cells

.subckt leaf a b VDD VSS
XMN a b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends leaf

.subckt mid a b VDD VSS
X1 a b VDD VSS leaf
X2 a b VDD VSS leaf
XMP a b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
Cw_a a VSS 1f $ wire estimate
.ends mid

.subckt passives a b VDD VSS
XC a VSS cap_cmim w=10u l=5u
XR a b VSS rhigh w=0.5u l=10u
.ends passives

.subckt top a b VDD VSS
Xm1 a b VDD VSS mid
Xm2 a b VDD VSS mid
Xp a b VDD VSS passives
Xbuf b a VDD VSS sg13g2_buf_1
.ends top
