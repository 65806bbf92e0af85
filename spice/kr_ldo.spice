* krinor ring supply regulator: vdd_ring from vdd_dco, a little above vbn
* The pass device is the output of a PMOS current mirror whose diode sits on VDD, so its gate follows VDD and a
* step on VDD meets a current source. The amplifier sets the level from vbn, with a wider vbn input for an offset
* of about 4 % of vbn, and the large output capacitor makes the output pole dominant.
.subckt kr_ldo en vbn vreg VDD VSS

* enable
XMEN_N enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic only
XMEN_P enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic only

* bias chain from vbn
XMR br vbn VSS VSS sg13_lv_nmos w=0.9u l=1.2u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ copy of the vbn diode in kr_bias, so about 60 uA
XMBP br br VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ wide: low Vsg leaves XMR in saturation at slow
XMBT bt br VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 2x XMBP
XMBN bt bt VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ long L: tail mirror accuracy

* error amplifier
XMT tail bt VSS VSS sg13_lv_nmos w=12u l=1u ng=3 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 1.5x XMBN, about 180 uA
XM1 o vbn tail VSS sg13_lv_nmos w=15u l=0.5u ng=2 ad=2.85p as=5.1p pd=15.76u ps=31.36u $ 1.5x XM2: sets vreg about 40 mV above vbn at typical
XM2 a vreg tail VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ feedback input, vreg straight to the gate, no divider noise
XM3 a a VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u $ very wide: vbn sits 0.15 V under VDD at slow, so the loads get little Vsg
XM4 o a VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u $ matches XM3

* second stage and pass mirror
XMOD o o VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ diode load: holds o low-ohmic, so its pole sits far above the loop's crossover
XMD n o VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u $ 10x XMOD, the current gain of the second stage
XMN n n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small: little capacitance on n
XMN2 pd n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 4x XMN
XMPD pd pd VDD VDD sg13_lv_pmos w=300u l=0.13u ng=60 ad=57p as=58.5p pd=322.8u ps=333.4u $ a quarter of XMP: the pd pole stays near 200 MHz
XMP vreg pd VDD VDD sg13_lv_pmos w=1200u l=0.13u ng=240 ad=228p as=229.5p pd=1291u ps=1302u $ weak inversion at 0.5 mA: about 85 mV of headroom at slow

* off state
XMOFF_O o en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch
XMOFF_P pd en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, the pass device off
XMOFF_R vreg enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges vreg while disabled

* output capacitor, 400 pF in eight MOS capacitors
* It sets the dominant pole with the loop's transconductance, about 30 MHz, and takes the ring's cycle current.
XCO1 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ L of 4 um keeps the channel resistance low at the ring's frequency
XCO2 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
XCO3 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
XCO4 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
XCO5 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
XCO6 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
XCO7 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
XCO8 VSS vreg VSS VSS sg13_lv_nmos w=1000u l=4u ng=10 ad=190p as=220p pd=1004u ps=1204u $ as XCO1
Cw_o o VSS 2f $ wire estimate
Cw_pd pd VSS 5f $ wire estimate, pass gate strap
Cw_vreg vreg VSS 20f $ wire estimate, to the ring and its bias
.ends kr_ldo
