* krinor spine buffer: four tapered inverters into the 0.3 pF clock spine, non-inverting
.subckt kr_spinebuf in out VDD VSS

* stage 1
XM1_P n1 in VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u $ small input load on the multiplexer
XM1_N n1 in VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ small input load on the multiplexer
Cw_n1 n1 VSS 2f $ wire estimate

* stage 2
XM2_P n2 n1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u $ taper 3.4
XM2_N n2 n1 VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=2 ad=1.045p as=1.87p pd=6.26u ps=12.36u $ taper 3.4
Cw_n2 n2 VSS 3f $ wire estimate

* stage 3
XM3_P n3 n2 VDD VDD sg13_lv_pmos w=39u l=0.13u ng=14 ad=7.41p as=8.246p pd=44.32u ps=50.49u $ taper 3.3
XM3_N n3 n2 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u $ taper 3.3
Cw_n3 n3 VSS 5f $ wire estimate

* stage 4
XM4_P out n3 VDD VDD sg13_lv_pmos w=130u l=0.13u ng=52 ad=24.7p as=25.45p pd=149.8u ps=155.4u $ about 55 ps edges into 0.33 pF at the slow corner; P/N 2.2 for equal edges
XM4_N out n3 VSS VSS sg13_lv_nmos w=60u l=0.13u ng=30 ad=11.4p as=12p pd=71.4u ps=76u $ about 55 ps edges into 0.33 pF at the slow corner

.ends kr_spinebuf
