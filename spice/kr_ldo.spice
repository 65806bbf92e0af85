* krinor ring supply regulator: vdd_ring from vdd_dco at a fixed share of vdd_bias
* The pass device is the output of a PMOS current mirror whose diode sits on VDD, so its gate follows VDD and a
* step on VDD meets a current source. The amplifier compares vreg with a filtered divider of vdd_bias, both
* taken down by matched followers, so the level is a ratio of two like resistors times vdd_bias at every corner.
* The reference follower's gate starts on the unfiltered divider, so its turn-on at en never reaches the filter.
.subckt kr_ldo en vbn vreg vdd_bias VDD VSS

* enable
XMEN_N enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic only
XMEN_P enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic only

* reference, 0.904 of vdd_bias
* The divider and its filter stay on while the regulator is disabled. From power-up they bring vdd_ring within
* 0.3 mV of its level in 0.18 to 0.26 ms (benches/ldo_powerup.sp), so EN must wait 0.3 ms after vdd_bias is up.
XRR1 vdd_bias refd VSS rhigh w=0.5u l=126u $ 0.37 MOhm, rhigh as XRR2, so the ratio holds over process and temperature
XRR2 refd VSS VSS rhigh w=0.5u l=1177u $ 3.48 MOhm: 0.904 with XRR1, so the level is 0.915 of vdd_bias with the followers' offset
XRS refd refs VSS rhigh w=0.5u l=338u $ 1 MOhm: carries only leakage, whose change at en it halves against 2 MOhm
XMGI refs isolate ref vdd_bias sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ in series with 1 MOhm, so any size; small: little leakage while open
XCR ref VSS cap_cmim w=108u l=108u $ 17.3 pF: with 1.33 MOhm a corner near 6 kHz, well below the loop's integral zero

* bias chain from vbn
XMR br vbn VSS VSS sg13_lv_nmos w=0.9u l=1.2u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ copy of the vbn diode in kr_bias, so about 60 uA
XMBP br br VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ wide: low Vsg leaves XMR in saturation at slow
XMBT bt br VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 2x XMBP
XMBN bt bt VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ wide: low Vdsat, so the tail stays in saturation under the followers' outputs

* level shift
* Matched NMOS followers take the reference and vreg down to a common mode that the pair has room for. A divider
* of vreg would need capacitors to keep its noise out, and their mismatch settles with the divider's slow time
* constant after every enable.
XMFR rs fgate VDD VSS sg13_lv_nmos w=40u l=1u ng=8 ad=7.6p as=8.6p pd=43.04u ps=49.52u $ wide: weak inversion, low Vgs; long: flicker
XMFF fs vreg VDD VSS sg13_lv_nmos w=40u l=1u ng=8 ad=7.6p as=8.6p pd=43.04u ps=49.52u $ matches XMFR
XMSR rs bt VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ half of XMBN
XMSF fs bt VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ matches XMSR

* follower gate switch
* While disabled and for 0.55 to 0.75 us after en, XMFR's gate sits on the divider tap instead of the
* filter, and in that pulse XMGI also cuts the filter off from its resistor, so the tap's dip does not
* reach it. XMFR turns on as vbn rises and its source falls by about 0.3 V, which pulls about 15 fC from
* its gate. On the filter that was a 1.5 mV dip recovering over 23 us; on the tap it recovers within
* 0.3 us. The switches and their logic sit on vdd_bias, so that no junction or gate on the reference
* moves with vdd_dco.
XMGD fgate kick_b refd vdd_bias sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ in series with 0.33 MOhm, so any size; small: little charge at its turn-off
XMGF fgate kick ref vdd_bias sg13_lv_pmos w=5.2u l=0.13u ng=2 ad=0.988p as=1.768p pd=6.72u ps=12.24u $ wide: about 0.8 kOhm, whose noise on the gate adds 4 % to the output's
XMGX ref kick_b ref vdd_bias sg13_lv_pmos w=5.2u l=0.13u ng=2 ad=0.988p as=1.768p pd=6.72u ps=12.24u $ as XMGF: its channel charge cancels XMGF's at the switch-over

* error amplifier
XMT tail bt VSS VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=9.88p pd=52.56u ps=57.16u $ 3x XMBN, 200 to 360 uA: the pair's gm sets the loop gain
XM1 o rs tail VSS sg13_lv_nmos w=40u l=2u ng=8 ad=7.6p as=8.6p pd=43.04u ps=49.52u $ long: low gds at the amplifier's output, which would take the signal from XMOD
XM2 a fs tail VSS sg13_lv_nmos w=40u l=2u ng=8 ad=7.6p as=8.6p pd=43.04u ps=49.52u $ matches XM1
XM3 a a VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=8.6p pd=43.04u ps=49.52u $ the pair's common mode leaves room for 0.5 V of Vsg, so less gm and noise than the pair
XM4 o a VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=7.6p as=8.6p pd=43.04u ps=49.52u $ matches XM3

* second stage and pass mirror
XMOD o o VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ diode load: holds o low-ohmic, so its pole sits far above the loop's crossover
XMD n o VDD VDD sg13_lv_pmos w=56u l=0.13u ng=14 ad=10.6p as=11.6p pd=60.3u ps=68.4u $ 7x XMOD, the current gain of the second stage; at 10x a load step rings at fast
XMN n n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ small: little capacitance on n
XMN2 pd n VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 4x XMN
XMPD pd pd VDD VDD sg13_lv_pmos w=600u l=0.2u ng=120 ad=114p as=115p pd=645.6u ps=666.8u $ a quarter of XMP
XMP vreg pd VDD VDD sg13_lv_pmos w=2400u l=0.2u ng=480 ad=456p as=457p pd=2582u ps=2604u $ weak inversion at 0.5 to 1 mA with 0.1 V across it; L above minimum against DIBL

* off state
XMOFF_O o en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch
XMOFF_P pd en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, the pass device off
XMOFF_R vreg enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ discharges vreg while disabled

* follower gate one-shot, on vdd_bias
XMEB_N enb_ref en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic only
XMEB_P enb_ref en vdd_bias vdd_bias sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic only
XRD enb_ref dly VSS rhigh w=0.5u l=345u $ 1.02 MOhm, with XCD 0.55 to 0.75 us to the inverter's low threshold
XCD dly VSS cap_cmim w=21u l=21u $ 0.66 pF: the tap has recovered from the follower's turn-on before the pulse ends
XMDI_N dlyx dly VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L: the slow ramp draws only a few uA through the inverter
XMDI_P dlyx dly vdd_bias vdd_bias sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L: the slow ramp draws only a few uA through the inverter
XMK_N kick dlyx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMK_P kick dlyx vdd_bias vdd_bias sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
XMKB_N kick_b kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMKB_P kick_b kick vdd_bias vdd_bias sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
* isolate is high only in the pulse after en rises, so the filter follows the divider while disabled
XMIS_P1 isolate_p enb_ref vdd_bias vdd_bias sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
XMIS_P2 isolate kick_b isolate_p vdd_bias sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
XMIS_N1 isolate enb_ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMIS_N2 isolate kick_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only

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
Cw_ref ref VSS 2f $ wire estimate
Cw_fgate fgate VSS 2f $ wire estimate
Cw_refs refs VSS 1f $ wire estimate
Cw_dly dly VSS 1f $ wire estimate
Cw_kick kick VSS 1f $ wire estimate
Cw_kick_b kick_b VSS 1f $ wire estimate
Cw_rs rs VSS 2f $ wire estimate
Cw_fs fs VSS 2f $ wire estimate
.ends kr_ldo
