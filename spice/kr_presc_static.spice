* kr_presc_static: static 4/5 synchronous counter for start-up, band search and fallback
*
* The conventional counter of "A NOR-type High-Speed Dual-Modulus Prescaler",
* section II (Fig. 1): three static flip-flops and two NAND gates.
*   d1 = NAND(q2, q3)    d2 = q1    d3 = NAND(q2b, sel5)    out = NOT q2
* sel5 high divides by 5 (out high 2 cycles, low 3), sel5 low by 4 (2 and 2).
*
* Timing at the ports, on rising edges of ck, from the fallback bench with its
* drivers and load (two sg13g2_inv_1, one sg13g2_buf_1, 10 fF), schematic:
* (a) en low parks (q1 q2 q3) = (0 1 1) with out low, whatever ck does. The
*     first ck rising edge after en rises makes out rise. en must rise at least
*     200 ps (typical) or 280 ps (slow) before that edge. If it rises later but
*     while ck is low, the start may slip by one edge, and if it rises while ck
*     is high, the next rising edge starts the count.
* (b) sel5 is sampled only on the ck rising edge that makes out fall, two ck
*     periods after the edge that made out rise. The value there sets the
*     length of the running out period: out rises again 2 (sel5 low) or 3
*     (sel5 high) ck periods after it fell. The capture flips when sel5 changes
*     73 ps (typical) or 104 ps (slow) before that edge, so sel5 must be stable
*     from 130 ps before the edge until the edge. Seen from out, the window
*     opens 2 ck periods less ck-to-out less 130 ps after out rises.
* (c) ck to out rising, 50 % to 50 %: 214 ps typical, 298 ps slow (125 C).

.subckt kr_presc_static ck sel5 en out VDD VSS

* enable
XMNE1 enb en VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the clock gate and enl
XMPE1 enb en VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the clock gate and enl
XMNE2 enl enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ three keeper gates only
XMPE2 enl enb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ three keeper gates only
Cw_enb enb VSS 1f $ wire estimate
Cw_enl enl VSS 2f $ wire estimate, spans three flip-flops

* Local clock, ckb = NOR(ck, enb). While en is low it holds the flip-flops in
* the ck-high phase (master shut, slave open), where the master keepers park them.
XMNC1 ckb ck VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ fast fall, the edge that clocks out
XMNC2 ckb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only parks ckb low
XMPC1 ckb ck pc1 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ series pair, opens the masters
XMPC2 pc1 enb VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ series pair, opens the masters
XMNC3 ckd ckb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ 9 um of TG gates
XMPC3 ckd ckb VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ 9 um of TG gates
Cw_ckb ckb VSS 3f $ wire estimate, spans three flip-flops
Cw_ckd ckd VSS 3f $ wire estimate, spans three flip-flops

* flip-flops
X1 d1 q1 q1b ckb ckd enl enb VDD VSS kr_presc_static_dffl
X2 q1 q2 q2b ckb ckd enl enb VDD VSS kr_presc_static_dffh
X3 d3 q3 q3b ckb ckd enl enb VDD VSS kr_presc_static_dffh
Cw_q1 q1 VSS 1f $ wire estimate
Cw_q2 q2 VSS 1.5f $ wire estimate, also to the output inverter
Cw_q2b q2b VSS 1f $ wire estimate
Cw_q3 q3 VSS 1f $ wire estimate

* d1 = NAND(q2, q3)
XMNA1 d1 q2 na1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair, speed path
XMNA2 na1 q3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair, speed path
XMPA1 d1 q2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about the series pull-down
XMPA2 d1 q3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about the series pull-down
Cw_d1 d1 VSS 1f $ wire estimate

* d3 = NAND(q2b, sel5)
XMNB1 d3 q2b nb1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair, speed path
XMNB2 nb1 sel5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ series pair, speed path
XMPB1 d3 q2b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about the series pull-down
XMPB2 d3 sel5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about the series pull-down
Cw_d3 d3 VSS 1f $ wire estimate

* output inverter
XMNO1 out q2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ about 20 fF of counters, logic and wire
XMPO1 out q2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ about 20 fF of counters, logic and wire

.ends kr_presc_static


* Master-slave transmission-gate flip-flop, rising edge of the local clock.
* While en is low the master keeper forces q high (the local clock is then parked
* with the slave open).
.subckt kr_presc_static_dffh d q qb ckb ckd en enb VDD VSS

* master, open while ck is low
XMN1 d ckb m VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ TG, driven by a NAND or q
XMP1 d ckd m VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ TG, driven by a NAND or q
XMN2 mb m VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the slave TG and qb
XMP2 mb m VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave TG and qb
XMN3 mk mb mx VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NAND(mb, en)
XMN4 mx en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NAND(mb, en)
XMP3 mk mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NAND(mb, en)
XMP4 mk en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NAND(mb, en)
XMN5 mk ckd m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
XMP5 mk ckb m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
Cw_m m VSS 0.5f $ wire estimate
Cw_mb mb VSS 1f $ wire estimate
Cw_mk mk VSS 0.5f $ wire estimate

* slave, open while ck is high
XMN6 mb ckd qb VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ TG, sets ck-to-q
XMP6 mb ckb qb VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ TG, sets ck-to-q
XMN7 q qb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ q load up to 12 fF
XMP7 q qb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ q load up to 12 fF
XMN8 sk q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper
XMP8 sk q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper
XMN9 sk ckb qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
XMP9 sk ckd qb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
Cw_qb qb VSS 0.5f $ wire estimate
Cw_sk sk VSS 0.5f $ wire estimate

.ends kr_presc_static_dffh


* As kr_presc_static_dffh, but q is forced low while en is low.
.subckt kr_presc_static_dffl d q qb ckb ckd en enb VDD VSS

* master, open while ck is low
XMN1 d ckb m VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ TG, driven by a NAND or q
XMP1 d ckd m VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ TG, driven by a NAND or q
XMN2 mb m VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ drives the slave TG and qb
XMP2 mb m VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the slave TG and qb
XMN3 mk mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NOR(mb, enb)
XMN4 mk enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NOR(mb, enb)
XMP3 mk mb mx VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NOR(mb, enb)
XMP4 mx enb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, NOR(mb, enb)
XMN5 mk ckd m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
XMP5 mk ckb m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
Cw_m m VSS 0.5f $ wire estimate
Cw_mb mb VSS 1f $ wire estimate
Cw_mk mk VSS 0.5f $ wire estimate

* slave, open while ck is high
XMN6 mb ckd qb VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ TG, sets ck-to-q
XMP6 mb ckb qb VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ TG, sets ck-to-q
XMN7 q qb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ q load up to 12 fF
XMP7 q qb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ q load up to 12 fF
XMN8 sk q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper
XMP8 sk q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper
XMN9 sk ckb qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
XMP9 sk ckd qb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper TG
Cw_qb qb VSS 0.5f $ wire estimate
Cw_sk sk VSS 0.5f $ wire estimate

.ends kr_presc_static_dffl
