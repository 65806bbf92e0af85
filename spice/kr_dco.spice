* krinor DCO: three-stage current-starved ring, MIM band bank, MOS fine DAC
* The ring and the tap buffer's first stage sit on VDD, the ring's own supply. The
* buffer's output stage sits on vtap, the supply of the blocks that ck drives.
.subckt kr_dco en band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbn vbp ck vtap VDD VSS

* enable
XMEN_N enb en VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic only
XMEN_P enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic only
Cw_enb enb VSS 1f $ wire estimate

* stage 1
XMS1P sp1 vbp VDD VDD sg13_lv_pmos w=40u l=0.26u ng=10 ad=7.6p as=8.74p pd=43.8u ps=52.37u $ 2x Lmin for flicker, 40u keeps band 0 above 1250 MHz at slow on vdd_ring
XMI1P n2 n1 sp1 VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ Lmin, the weak PMOS sets the slow-corner speed
XMI1N n2 n1 se1 VSS sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2x Lmin for flicker
XMEN1 se1 en sn1 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ enable in series, as wide as the starving device
Cw_se1 se1 VSS 1f $ wire estimate
XMS1N sn1 vbn VSS VSS sg13_lv_nmos w=16u l=0.26u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 2x Lmin for flicker, 16u keeps band 0 above 1250 MHz at slow on vdd_ring
Cw_sp1 sp1 VSS 1f $ wire estimate
Cw_sn1 sn1 VSS 1f $ wire estimate
Cw_n2 n2 VSS 3f $ wire estimate

* stage 2
XMS2P sp2 vbp VDD VDD sg13_lv_pmos w=40u l=0.26u ng=10 ad=7.6p as=8.74p pd=43.8u ps=52.37u $ 2x Lmin for flicker, 40u keeps band 0 above 1250 MHz at slow on vdd_ring
XMI2P n3 n2 sp2 VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ Lmin, the weak PMOS sets the slow-corner speed
XMI2N n3 n2 sn2 VSS sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2x Lmin for flicker
XMS2N sn2 vbn VSS VSS sg13_lv_nmos w=16u l=0.26u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 2x Lmin for flicker, 16u keeps band 0 above 1250 MHz at slow on vdd_ring
Cw_sp2 sp2 VSS 1f $ wire estimate
Cw_sn2 sn2 VSS 1f $ wire estimate
Cw_n3 n3 VSS 3f $ wire estimate

* stage 3
XMS3P sp3 vbp VDD VDD sg13_lv_pmos w=40u l=0.26u ng=10 ad=7.6p as=8.74p pd=43.8u ps=52.37u $ 2x Lmin for flicker, 40u keeps band 0 above 1250 MHz at slow on vdd_ring
XMI3P n1 n3 sp3 VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ Lmin, the weak PMOS sets the slow-corner speed
XMI3N n1 n3 sn3 VSS sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2x Lmin for flicker
XMS3N sn3 vbn VSS VSS sg13_lv_nmos w=16u l=0.26u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 2x Lmin for flicker, 16u keeps band 0 above 1250 MHz at slow on vdd_ring
Cw_sp3 sp3 VSS 1f $ wire estimate
Cw_sn3 sn3 VSS 1f $ wire estimate
Cw_n1 n1 VSS 3f $ wire estimate

* parked state while disabled: n2 high, n3 low, n1 high
XMEN2 n2 en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds n2 while the series enable is off
XMEN3 n3 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds n3, and ck, low with the bias off too

* band bank on n1, bit b is 2^b x 4.35 fF (area and edge), step sized from the slow corner fine range
* When bits 3 to 5 are off, a weak PMOS ties each bottom plate to its own
* ring node. Left floating, a plate is pumped up by its switch over
* microseconds and the ring creeps. Tied to VDD, it rides 0.4 V above VDD and
* overstresses the off switch. Tied to the node, it is set while the node is
* high and then follows the node, so it stays inside the node's own swing.
* A conducting tie puts its gate on the node, so the ties are weighted with
* their bits to keep the band steps binary. Bits 0 to 2 have none, because a
* tie weak enough for their small plates adds more gate capacitance than the
* plate has, and their switches hold only 7 of the 63 junction units.
XCB1_0 n1 bb1_0 cap_cmim w=1.650u l=1.650u
XMB1_0 bb1_0 band0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb1_0 bb1_0 VSS 0.2f $ wire estimate, grows with the bit
XCB1_1 n1 bb1_1 cap_cmim w=2.355u l=2.355u
XMB1_1 bb1_1 band1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb1_1 bb1_1 VSS 0.4f $ wire estimate, grows with the bit
XCB1_2 n1 bb1_2 cap_cmim w=3.352u l=3.352u
XMB1_2 bb1_2 band2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb1_2 bb1_2 VSS 0.8f $ wire estimate, grows with the bit
XCB1_3 n1 bb1_3 cap_cmim w=4.762u l=4.762u
XMB1_3 bb1_3 band3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb1_3 bb1_3 VSS 1.6f $ wire estimate, grows with the bit
XMBP1_3 bb1_3 band3 n1 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one unit: minimum width, 0.5 um long for little gate
XCB1_4 n1 bb1_4 cap_cmim w=6.757u l=6.757u
XMB1_4 bb1_4 band4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=0.912p as=0.957p pd=16.96u ps=17.86u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb1_4 bb1_4 VSS 3.2f $ wire estimate, grows with the bit
XMBP1_4 bb1_4 band4 n1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two units, weighted with the bit
XCB1_5 n1 bb1_5 cap_cmim w=9.578u l=9.578u
XMB1_5 bb1_5 band5 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=64 ad=1.824p as=1.869p pd=33.92u ps=34.82u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb1_5 bb1_5 VSS 6.4f $ wire estimate, grows with the bit
XMBP1_5 bb1_5 band5 n1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ four units, weighted with the bit

* band bank on n2, bit b is 2^b x 4.35 fF (area and edge), step sized from the slow corner fine range
XCB2_0 n2 bb2_0 cap_cmim w=1.650u l=1.650u
XMB2_0 bb2_0 band0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb2_0 bb2_0 VSS 0.2f $ wire estimate, grows with the bit
XCB2_1 n2 bb2_1 cap_cmim w=2.355u l=2.355u
XMB2_1 bb2_1 band1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb2_1 bb2_1 VSS 0.4f $ wire estimate, grows with the bit
XCB2_2 n2 bb2_2 cap_cmim w=3.352u l=3.352u
XMB2_2 bb2_2 band2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb2_2 bb2_2 VSS 0.8f $ wire estimate, grows with the bit
XCB2_3 n2 bb2_3 cap_cmim w=4.762u l=4.762u
XMB2_3 bb2_3 band3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb2_3 bb2_3 VSS 1.6f $ wire estimate, grows with the bit
XMBP2_3 bb2_3 band3 n2 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one unit: minimum width, 0.5 um long for little gate
XCB2_4 n2 bb2_4 cap_cmim w=6.757u l=6.757u
XMB2_4 bb2_4 band4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=0.912p as=0.957p pd=16.96u ps=17.86u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb2_4 bb2_4 VSS 3.2f $ wire estimate, grows with the bit
XMBP2_4 bb2_4 band4 n2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two units, weighted with the bit
XCB2_5 n2 bb2_5 cap_cmim w=9.578u l=9.578u
XMB2_5 bb2_5 band5 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=64 ad=1.824p as=1.869p pd=33.92u ps=34.82u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb2_5 bb2_5 VSS 6.4f $ wire estimate, grows with the bit
XMBP2_5 bb2_5 band5 n2 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ four units, weighted with the bit

* band bank on n3, bit b is 2^b x 4.35 fF (area and edge), step sized from the slow corner fine range
XCB3_0 n3 bb3_0 cap_cmim w=1.650u l=1.650u
XMB3_0 bb3_0 band0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb3_0 bb3_0 VSS 0.2f $ wire estimate, grows with the bit
XCB3_1 n3 bb3_1 cap_cmim w=2.355u l=2.355u
XMB3_1 bb3_1 band1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb3_1 bb3_1 VSS 0.4f $ wire estimate, grows with the bit
XCB3_2 n3 bb3_2 cap_cmim w=3.352u l=3.352u
XMB3_2 bb3_2 band2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb3_2 bb3_2 VSS 0.8f $ wire estimate, grows with the bit
XCB3_3 n3 bb3_3 cap_cmim w=4.762u l=4.762u
XMB3_3 bb3_3 band3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb3_3 bb3_3 VSS 1.6f $ wire estimate, grows with the bit
XMBP3_3 bb3_3 band3 n3 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one unit: minimum width, 0.5 um long for little gate
XCB3_4 n3 bb3_4 cap_cmim w=6.757u l=6.757u
XMB3_4 bb3_4 band4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=0.912p as=0.957p pd=16.96u ps=17.86u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb3_4 bb3_4 VSS 3.2f $ wire estimate, grows with the bit
XMBP3_4 bb3_4 band4 n3 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two units, weighted with the bit
XCB3_5 n3 bb3_5 cap_cmim w=9.578u l=9.578u
XMB3_5 bb3_5 band5 VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=64 ad=1.824p as=1.869p pd=33.92u ps=34.82u $ 0.3u a unit in two fingers with the drain inside, so every bit has the same junction a unit
Cw_bb3_5 bb3_5 VSS 6.4f $ wire estimate, grows with the bit
XMBP3_5 bb3_5 band5 n3 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ four units, weighted with the bit

* fine DAC on n1, a gate-switched NMOS capacitor a bit
XMF0 n1 fine0 n1 VSS sg13_lv_nmos w=0.15u l=0.21u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit, L sets the fine range (0.21 um centres the untrimmed loop gain in the trim's window)
XMF1 n1 fine1 n1 VSS sg13_lv_nmos w=0.3u l=0.21u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units, L sets the fine range
XMF2 n1 fine2 n1 VSS sg13_lv_nmos w=0.6u l=0.21u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units, L sets the fine range
XMF3 n1 fine3 n1 VSS sg13_lv_nmos w=1.2u l=0.21u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units, L sets the fine range
XMF4 n1 fine4 n1 VSS sg13_lv_nmos w=2.4u l=0.21u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units, L sets the fine range
XMF5 n1 fine5 n1 VSS sg13_lv_nmos w=4.8u l=0.21u ng=32 ad=0.912p as=0.957p pd=16.96u ps=17.86u $ 32 units, L sets the fine range
XMF6 n1 fine6 n1 VSS sg13_lv_nmos w=9.6u l=0.21u ng=64 ad=1.824p as=1.869p pd=33.92u ps=34.82u $ 64 units, L sets the fine range
Cw_fine n1 VSS 2f $ wire estimate, fine DAC strap

* fine line decoupling: sixteen times the channel a bit, so the code buffer
* impedance does not let the gate follow n1 and shrink the fine range
XMFD0 VSS fine0 VSS VSS sg13_lv_nmos w=1.008u l=0.5u ng=1 ad=0.3427p as=0.3427p pd=2.696u ps=2.696u $ 0.504 um2, 16x the fine gate of this bit
XMFD1 VSS fine1 VSS VSS sg13_lv_nmos w=2.016u l=0.5u ng=1 ad=0.6854p as=0.6854p pd=4.712u ps=4.712u $ 1.01 um2, 16x the fine gate of this bit
XMFD2 VSS fine2 VSS VSS sg13_lv_nmos w=4.032u l=0.5u ng=1 ad=1.3709p as=1.3709p pd=8.744u ps=8.744u $ 2.02 um2, 16x the fine gate of this bit
XMFD3 VSS fine3 VSS VSS sg13_lv_nmos w=2.016u l=2u ng=1 ad=0.6854p as=0.6854p pd=4.712u ps=4.712u $ 4.03 um2, 16x the fine gate of this bit
XMFD4 VSS fine4 VSS VSS sg13_lv_nmos w=4.032u l=2u ng=1 ad=1.3709p as=1.3709p pd=8.744u ps=8.744u $ 8.06 um2, 16x the fine gate of this bit
XMFD5 VSS fine5 VSS VSS sg13_lv_nmos w=8.064u l=2u ng=1 ad=2.7418p as=2.7418p pd=16.808u ps=16.808u $ 16.1 um2, 16x the fine gate of this bit
XMFD6 VSS fine6 VSS VSS sg13_lv_nmos w=16.128u l=2u ng=1 ad=5.4835p as=5.4835p pd=32.936u ps=32.936u $ 32.3 um2, 16x the fine gate of this bit

* band line decoupling for bits 0 to 2
* A kit buffer kicks its output above its supply at the start of a falling
* edge, and the few fF of switch gate on these lines let the kick reach 0.1 V.
XMBD0 VSS band0 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2, more than bit 3's own switch and tie gates
XMBD1 VSS band1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2, more than bit 3's own switch and tie gates
XMBD2 VSS band2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 um2, more than bit 3's own switch and tie gates

* tap buffer
XMT1N t1 n3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small, loads n3
XMT1P t1 n3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ small, loads n3
XMT2N ck t1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ drives both prescalers and the output multiplexer
XMT2P ck t1 vtap vtap sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ drives both prescalers and the output multiplexer
Cw_t1 t1 VSS 1f $ wire estimate
Cw_ck ck VSS 8f $ wire estimate, route to the prescalers and multiplexer
.ends kr_dco
