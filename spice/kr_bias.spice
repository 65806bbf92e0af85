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
XMON_P vbn_core nr VDD VDD sg13_lv_pmos w=24u l=1u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u $ 6x core: 120 uA, so the diode charges the filter within the bypass pulse
XMON_D vbn_core vbn_core VSS VSS sg13_lv_nmos w=1.8u l=1.2u ng=2 ad=0.342p as=0.612p pd=2.56u ps=4.96u $ narrow and long for its 120 uA: vbn near 0.9 V for light starving
XMON_OFF vbn_core enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch, and through the bypass it empties the filter while disabled
XCN vbn_core VSS cap_cmim w=18u l=18u $ 0.5 pF, holds the diode node against the ring's kick
XRN vbn_core vbn VSS rhigh w=0.5u l=67.6u $ 200 kOhm: the ring's gate leakage drops 0.1 to 0.3 mV across it
XCNF1 vbn VSS cap_cmim w=66.5u l=66.5u $ 4 x 6.6 pF: with XRN a 30 kHz corner, below the loop's integral zero
XCNF2 vbn VSS cap_cmim w=66.5u l=66.5u
XCNF3 vbn VSS cap_cmim w=66.5u l=66.5u
XCNF4 vbn VSS cap_cmim w=66.5u l=66.5u
XMBY_N vbn_core kick_b vbn VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ bypass, PMOS half: passes vbn near VDD; wide to charge 26.6 pF within the pulse
XMBY_NN vbn_core kick vbn VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ bypass, NMOS half: passes the low levels of the rise and of the discharge
Cw_vbn_core vbn_core VSS 1f $ wire estimate

* vbp output
XMOP_N vbp_core nb VSS VSS sg13_lv_nmos w=24u l=1u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u $ 6x core: 120 uA, so the diode charges the filter within the bypass pulse
XMOP_D vbp_core vbp_core vring vring sg13_lv_pmos w=9u l=1u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u $ vbp near vring-0.9 V
XMOP_OFF vbp_core en vring vring sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ switch, and through the bypass it fills the filter while disabled
XCP vbp_core vring cap_cmim w=18u l=18u $ 0.5 pF, holds the diode node against the ring's kick
XRP vbp_core vbp VSS rhigh w=0.5u l=67.6u $ 200 kOhm: the ring's gate leakage drops 0.1 to 0.3 mV across it
XCPF1 vbp vring cap_cmim w=66.5u l=66.5u $ 4 x 6.6 pF: with XRP a 30 kHz corner, below the loop's integral zero
XCPF2 vbp vring cap_cmim w=66.5u l=66.5u
XCPF3 vbp vring cap_cmim w=66.5u l=66.5u
XCPF4 vbp vring cap_cmim w=66.5u l=66.5u
XMBY_P vbp_core kick vbp VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ bypass, NMOS half: passes vbp near VSS; wide to charge 26.6 pF within the pulse
XMBY_PP vbp_core kick_b vbp vring sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ bypass, PMOS half: passes the high levels of the fall and of the fill
Cw_vbp_core vbp_core VSS 1f $ wire estimate

* filter bypass one-shot
* The bypass switches close again 0.6 to 0.85 us after en falls and stay closed
* until about 1 us after it rises, so the diode branches charge the filters
* directly. Open, each sits between two nodes at the same level, which leaves
* only its junctions leaking into the filter node. No other switch touches
* the filter nodes, because whatever leaks there settles with the filter's
* 5.3 us time constant.
XRD enb dly VSS rhigh w=0.5u l=345u $ 1.02 MOhm, with XCD about 1 us to the inverter's low threshold
XCD dly VSS cap_cmim w=28u l=28u $ 1.2 pF, sets the pulse with XRD
XMDI_N dlyx dly VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L: the slow ramp draws only a few uA through the inverter
XMDI_P dlyx dly VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L: the slow ramp draws only a few uA through the inverter
XMK_N kick dlyx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMK_P kick dlyx VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
XMKB_N kick_b kick VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMKB_P kick_b kick VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
Cw_dly dly VSS 1f $ wire estimate
Cw_kick kick VSS 2f $ wire estimate, to the vbp bypass
Cw_kick_b kick_b VSS 2f $ wire estimate, to the vbn bypass
.ends kr_bias
