* kr_presc_nor: NOR-type ratioed TSPC 4/5 synchronous counter
* Counter of "A NOR-type High-Speed Dual-Modulus Prescaler", section III.1 (Fig. 4 and 6).
* D1 and D3 are ratioed NOR flip-flops, D2 a ratioed TSPC D flip-flop. D1 and D2 are sized
* for the divide-by-4 loop and D3 copies D1 (section III.1.4).

* Ratioed NOR flip-flop (D1 and D3). q takes NOR(a, b) on the rising clock edge.
* rst high with clk parked high clears it (x low, y high, q low) with no static path.
.subckt kr_presc_nor_ffnor a b clk rst rstn q VDD VSS
* ratioed input stage
XMP1 x clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ ratioed load, sets V_OL with the inputs
XMN1 x a VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2x load: V_OL under next Vth
XMN2 x b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMN1
XMN3 x rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, clk high

* precharged stage
XMP2 y clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge in half a cycle
XMN4 y x n1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack, fast discharge
XMN5 n1 clk VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMN4
XMP3 y rstn VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only

* output stage
XMP4 q y VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives next ratioed input
XMN6 q clk n2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack
XMN7 n2 y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMN6
.ends kr_presc_nor_ffnor

* Ratioed TSPC D flip-flop (D2). q takes d and qb its inverse on the rising clock edge.
* rst high with clk parked high clears it (c low, qb high, q low).
.subckt kr_presc_nor_ffd d clk rst q qb VDD VSS
* ratioed input stage
XMP1 b clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ ratioed load, as in D1
XMN1 b d VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2x load: V_OL under next Vth

* precharged stage
XMP2 c clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ precharge in half a cycle
XMN2 c b n1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ two-high stack, fast discharge
XMN3 n1 clk VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as XMN2
XMN4 c rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ park only, clk high

* output stage, a little larger than D1's to match the delays
XMP3 qb c VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ three loads on qb
XMN5 qb clk n2 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack
XMN6 n2 c VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMN5

* inverter to q
XMP4 q qb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives D1 input
XMN7 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2:1 for equal edges
.ends kr_presc_nor_ffd

* Timing for kr_counters (edges are ck rising edges at the pin):
* - en low parks q1 = q2 = q3 = out = 0 with cki held high. The first out rise follows the
*   second edge after en rises. en must rise at least 100 ps before the first of those edges.
* - sel4 is sampled by the edge that makes out fall, the second edge after the one that makes
*   it rise. Hold sel4 steady from 100 ps before to 200 ps after that edge.
* - ck to out rise at 1 GHz on the extracted layout: 247 ps typical, 350 ps slow, 192 ps
*   fast at 125 C (nor bench, build/signoff/kr_presc_nor.sim.nor-typical-25, -slow and -fast,
*   2026-12-23).
.subckt kr_presc_nor ck sel4 en out VDD VSS
* clock gate: cki follows ck while en is high and parks high while en is low
XMP1 ckb ck VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the 7 um clock gate
XMN1 ckb ck VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1 for equal edges
XMP2 cki ckb VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ sampling edge into 12 clocked gates
XMP3 cki en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds cki while parked
XMN2 cki ckb n1 VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ two-high stack
XMN3 n1 en VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ as XMN2

* park control
XMP4 enb en VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow path, small
XMN4 enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow path, small

* counter: q1' = NOR(q2, q3), q2' = q1, q3' = NOR(qb2, sel4)
Xd1 q2 q3 cki enb en q1 VDD VSS kr_presc_nor_ffnor
Xd2 q1 cki enb q2 qb2 VDD VSS kr_presc_nor_ffd
Xd3 qb2 sel4 cki enb en q3 VDD VSS kr_presc_nor_ffnor

* output inverter
XMP5 out qb2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ one TSPC clock input plus wire
XMN5 out qb2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ 2:1 for equal edges
.ends kr_presc_nor
