Divider: kr_counters with both prescalers, N = 12 to 16 in both modes and through both switches

.param vdd=1.2 fck=1e9 tck={1/fck}

* Supplies
* The counters have their own supply so that their power can be read apart.
Vdd vdd 0 {vdd}
Vcnt vdd_cnt 0 {vdd}

* ck as from the ring's tap buffer, first rising edge at one period
* The tap buffer gives edges of about 170 ps rising and 150 ps falling (10 to
* 90 %) into this load at ss, 1.14 V, 125 C. A kit inv_4 needs slow input edges
* to match it. In a scratch run at that corner with 375 ps input edges it gave
* 169 ps rising and 130 ps falling at ck, so the edge that sets ck falling is
* slower still. With the edges below, ck took 170 ps rising and 158 ps falling
* at that corner in this bench, and 150 ps and 143 ps at typical.
Vck ckn_src 0 PULSE({vdd} 0 {tck} 375p 500p {tck/2-437.5p} {tck})
Xck ck ckn_src vdd 0 sg13g2_inv_4
Cw_ck ck 0 10f $ wire estimate, to both prescalers, the counters and the output mux

* Output multiplexer, ring selected in use and out of reset
Xmux ref ck sel_ring rst_n mux_out ack vdd 0 kr_outmux
Xref ref 0 vdd 0 sg13g2_buf_1
Xsel sel_ring 0 vdd 0 sg13g2_buf_1
Xrst_n rst_n vdd vdd 0 sg13g2_buf_1
Xout nc_out mux_out vdd 0 sg13g2_inv_1
Xack nc_ack ack vdd 0 sg13g2_inv_1

* Codes and controls from the logic
* All times are in ck periods, so that both runs keep the same schedule. Each
* code changes in the middle of a divider period, so that the next period takes
* the new N. The first div edge after reset follows ck edge 23 and opens a period
* of N = 16. The post script checks the periods from ck edge 39 against this
* table, its SCHEDULE, with the ck edges that open the first period and close the
* last of each segment.
*   static   12 from 39 to 63, 13 to 76, 14 to 90, 15 to 105, 16 to 137
*   NOR      12 from 137 to 149, 13 to 162, 14 to 176, 15 to 191, 16 to 223
*   static   12 from 223 to 235, 13 to 248, 15 to 263, 14 to 277
* Each N is held for one period, and for two around each switch and at the
* first N = 12. run_nor rises in the first period at N = 12, sel_nor in the
* period that opens at ck edge 90, and both fall in the period that opens at ck
* edge 176, each in mid-period.
Vrst rst_src 0 PWL(0 {vdd} {8.5*tck} {vdd} {8.5*tck+50p} 0)
Vm2 m2_src 0 PWL(0 {vdd} {31*tck} {vdd} {31*tck+50p} 0 {97.5*tck} 0 {97.5*tck+50p} {vdd} {129*tck} {vdd} {129*tck+50p} 0 {183.5*tck} 0 {183.5*tck+50p} {vdd} {215*tck} {vdd} {215*tck+50p} 0)
Vm1 m1_src 0 PWL(0 0 {31*tck} 0 {31*tck+50p} {vdd} {97.5*tck} {vdd} {97.5*tck+50p} 0 {129*tck} 0 {129*tck+50p} {vdd} {183.5*tck} {vdd} {183.5*tck+50p} 0 {215*tck} 0 {215*tck+50p} {vdd})
Vm0 m0_src 0 PWL(0 0 {31*tck} 0 {31*tck+50p} {vdd} {97.5*tck} {vdd} {97.5*tck+50p} 0 {129*tck} 0 {129*tck+50p} {vdd} {183.5*tck} {vdd} {183.5*tck+50p} 0 {215*tck} 0 {215*tck+50p} {vdd})
Vs2 s2_src 0 PWL(0 0)
Vs1 s1_src 0 PWL(0 0 {69.5*tck} 0 {69.5*tck+50p} {vdd} {97.5*tck} {vdd} {97.5*tck+50p} 0 {155.5*tck} 0 {155.5*tck+50p} {vdd} {183.5*tck} {vdd} {183.5*tck+50p} 0 {241.5*tck} 0 {241.5*tck+50p} {vdd})
Vs0 s0_src 0 PWL(0 0 {57*tck} 0 {57*tck+50p} {vdd} {69.5*tck} {vdd} {69.5*tck+50p} 0 {83*tck} 0 {83*tck+50p} {vdd} {97.5*tck} {vdd} {97.5*tck+50p} 0 {143*tck} 0 {143*tck+50p} {vdd} {155.5*tck} {vdd} {155.5*tck+50p} 0 {169*tck} 0 {169*tck+50p} {vdd} {183.5*tck} {vdd} {183.5*tck+50p} 0 {229*tck} 0 {229*tck+50p} {vdd} {255.5*tck} {vdd} {255.5*tck+50p} 0)
Vsel sel_src 0 PWL(0 0 {97.5*tck} 0 {97.5*tck+50p} {vdd} {183.5*tck} {vdd} {183.5*tck+50p} 0)
Vrun run_src 0 PWL(0 0 {45*tck} 0 {45*tck+50p} {vdd} {183.5*tck} {vdd} {183.5*tck+50p} 0)
Xbrst rst rst_src vdd 0 sg13g2_buf_1
Xbrun run_nor run_src vdd 0 sg13g2_buf_1
Xbsel sel_nor sel_src vdd 0 sg13g2_buf_1
Xbm2 m2 m2_src vdd 0 sg13g2_buf_1
Xbm1 m1 m1_src vdd 0 sg13g2_buf_1
Xbm0 m0 m0_src vdd 0 sg13g2_buf_1
Xbs2 s2 s2_src vdd 0 sg13g2_buf_1
Xbs1 s1 s1_src vdd 0 sg13g2_buf_1
Xbs0 s0 s0_src vdd 0 sg13g2_buf_1

* Divider
Xnor ck sel4 en_nor pn vdd 0 kr_presc_nor
Xstatic ck sel5 en_static ps vdd 0 kr_presc_static
Xcnt ck pn ps run_nor sel_nor m2 m1 m0 s2 s1 s0 rst div sel4 sel5 en_nor en_static nor_ok vdd_cnt 0 kr_counters
Cw_pn pn 0 3f $ wire estimate
Cw_ps ps 0 3f $ wire estimate
Cw_sel4 sel4 0 2f $ wire estimate
Cw_sel5 sel5 0 2f $ wire estimate
Cw_en_nor en_nor 0 2f $ wire estimate
Cw_en_static en_static 0 2f $ wire estimate

* TDC div input (two inverters of the TDC's sampling-clock buffer)
Xtdc1 nc_tdc1 div vdd 0 sg13g2_inv_1
Xtdc2 nc_tdc2 div vdd 0 sg13g2_inv_1
Cw_div div 0 5f $ wire estimate

* nor_ok into the logic
Xok nc_ok nor_ok vdd 0 sg13g2_inv_1

* Operating point
* A 1 Tohm shunt on every node lets the operating point converge at ss and -40 C,
* where the dynamic nodes of the counters leak too little to be defined. It draws
* at most 1.3 pA, which moves a 1 fF node by 1.3 mV in a 1 ns ck period.
.option rshunt=1e12

* Solver and time step
* KLU solves the same matrix as the default solver in about three quarters of
* the time. The corners of the ck source are breakpoints, which keep the steps
* short at every ck edge, so we let the steps grow to 50 ps between them. Against
* 20 ps this reads the path delays up to 10 ps later (doc/notes/counters-bench-time.md).
.option klu

.save time v(ck) v(pn) v(ps) v(div) v(rst) v(m2) v(m1) v(m0) v(s2) v(s1) v(s0) v(en_static) v(xcnt.use_nor) v(xcnt.dr) v(vdd) v(vdd_cnt) i(vcnt) v(nor_ok) v(en_nor)
.tran 50p 280n

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider_1000.txt v(ck) v(pn) v(ps) v(div) v(rst) v(m2) v(m1) v(m0) v(s2) v(s1) v(s0) v(en_static) v(xcnt.use_nor) v(xcnt.dr) v(vdd) v(vdd_cnt) i(vcnt) v(nor_ok) v(en_nor)
alterparam fck=750e6
reset
tran 50p 373.4n
wrdata divider_750.txt v(ck) v(pn) v(ps) v(div) v(rst) v(m2) v(m1) v(m0) v(s2) v(s1) v(s0) v(en_static) v(xcnt.use_nor) v(xcnt.dr) v(vdd) v(vdd_cnt) i(vcnt) v(nor_ok) v(en_nor)
.endc

.end
