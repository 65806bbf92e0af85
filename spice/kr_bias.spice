* krinor bias: beta multiplier with start-up, starving bias for the DCO
* The core and the vbn branch sit on VDD (vdd_bias). The vbp diode, its filter
* and their switches sit on vring, the ring's own supply, so that vbp follows
* that supply and the starving PMOS keep their gate drive when it moves.
.subckt kr_bias en vbn vbp vring VDD VSS

* enable
XMEN_N enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic only
XMEN_P enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic only
Cw_enb enb VSS 1f $ wire estimate

* beta multiplier core
XMC1 nb nb VSS VSS sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ long L: match and Vt spread
XMC2 nr nb sr VSS sg13_lv_nmos w=16u l=1u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ K=4 against XMC1
XRC sr VSS VSS rppd w=1u l=19u $ 5 kOhm sets 20 uA
XMC3 nr nr VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ long L: mirror accuracy
XMC4 nb nr VDD VDD sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ matches XMC3
Cw_nb nb VSS 2f $ wire estimate
Cw_nr nr VSS 2f $ wire estimate
Cw_sr sr VSS 1f $ wire estimate

* start-up
XMST_P st enb VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up, about 1 uA
XMST_S st nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overrides pull-up once nb rises
XMST_K st enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds start-up off while disabled
XMST_I nr st nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ kick current into nb
Cw_st st VSS 1f $ wire estimate

* core off while disabled
XMOFF_N nb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
XMOFF_P nr en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch

* vbn output
XMON_P vbn_core nr VDD VDD sg13_lv_pmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u $ 3x core: 60 uA for a fast output
XMON_D vbn_core vbn_core VSS VSS sg13_lv_nmos w=0.9u l=1.2u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ narrow and long: vbn near 0.9 V for light starving
XMON_OFF vbn_core enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
XCN vbn_core VSS cap_cmim w=18u l=18u $ 0.5 pF, holds the diode node against the ring's kick
XRN vbn_core vbn VSS rhigh w=0.5u l=67.6u $ 200 kOhm, no DC current, so no drop and no flicker
XCNF vbn VSS cap_cmim w=36u l=36u $ 2 pF: with XRN a 400 kHz corner, well below the loop bandwidth
XMOFF_F vbn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ discharges the filter while disabled
XMBY_N vbn_core kick_b vbn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass: PMOS, since vbn sits too near VDD for an NMOS to pass; small for little charge injection
Cw_vbn_core vbn_core VSS 1f $ wire estimate

* vbp output
XMOP_N vbp_core nb VSS VSS sg13_lv_nmos w=12u l=1u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u $ 3x core: 60 uA for a fast output
XMOP_D vbp_core vbp_core vring vring sg13_lv_pmos w=4.5u l=1u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u $ vbp near vring-0.9 V
XMOP_OFF vbp_core en vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch
XCP vbp_core vring cap_cmim w=18u l=18u $ 0.5 pF, holds the diode node against the ring's kick
XRP vbp_core vbp VSS rhigh w=0.5u l=67.6u $ 200 kOhm, no DC current, so no drop and no flicker
XCPF vbp vring cap_cmim w=36u l=36u $ 2 pF: with XRP a 400 kHz corner, well below the loop bandwidth
XMOFF_G vbp en vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ charges the filter to vring while disabled
XMBY_P vbp_core kick vbp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass: NMOS, since vbp sits too near VSS for a PMOS to pass; small for little charge injection
Cw_vbp_core vbp_core VSS 1f $ wire estimate

* filter bypass one-shot
* The two bypass switches close for about 250 ns after en rises, so the
* diode branches charge the 2 pF filters directly and the bias settles well
* inside 1 us. Open, they only add their junctions to the filter nodes.
XRD enb dly VSS rhigh w=0.5u l=172.5u $ 510 kOhm, with XCD about 250 ns to the inverter's low threshold
XCD dly VSS cap_cmim w=18u l=18u $ 0.5 pF
XMDI_N dlyx dly VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L: the slow ramp draws only a few uA through the inverter
XMDI_P dlyx dly VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L: the slow ramp draws only a few uA through the inverter
XMK_PA kick_s enb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only, series pair
XMK_PB kick dlyx kick_s VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only, series pair
XMK_NA kick enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMK_NB kick dlyx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMKB_N kick_b kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMKB_P kick_b kick VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
Cw_dly dly VSS 1f $ wire estimate
Cw_kick kick VSS 2f $ wire estimate, to the vbp bypass
Cw_kick_b kick_b VSS 2f $ wire estimate, to the vbn bypass
.ends kr_bias
