Divider: kr_counters with both prescalers, N = 12 to 16 in both modes and through both switches

.param vdd=1.2 fck=1e9 tck={1/fck}

* Supplies
* The counters have their own supply so that their power can be read apart.
Vdd vdd 0 {vdd}
Vcnt vdd_cnt 0 {vdd}

* ck as from the ring's tap buffer, first rising edge at one period
Vck ck_src 0 PULSE(0 {vdd} {tck} 40p 40p {tck/2-40p} {tck})
Xck1 ck_mid ck_src vdd 0 sg13g2_buf_2
Xck2 ck ck_mid vdd 0 sg13g2_buf_4
Cw_ck ck 0 10f $ wire estimate, to both prescalers, the counters and the output mux

* Output multiplexer's ck input (two inverters of about its gate width)
Xmux1 nc_mux1 ck vdd 0 sg13g2_inv_1
Xmux2 nc_mux2 ck vdd 0 sg13g2_inv_1

* Codes and controls from the logic
* All times are in ck periods, so that both runs keep the same schedule. Each
* code changes in the middle of a divider period, so that the next period takes
* the new N. Periods from the first div edge after reset (period 0): N = 16;
* static mode 12 12 12 13 13 14 14 15 15 16 16; NOR mode 12 12 13 13 14 14 15
* 15 16 16; static again 12 13 15 14. run_nor rises in period 2, sel_nor in
* period 9, and both fall in period 19, each in mid-period.
Vrst rst_src 0 PWL(0 {vdd} {20.5*tck} {vdd} {20.5*tck+50p} 0)
Vm2 m2_src 0 PWL(0 {vdd} {43*tck} {vdd} {43*tck+50p} 0 {163.5*tck} 0 {163.5*tck+50p} {vdd} {195*tck} {vdd} {195*tck+50p} 0 {303.5*tck} 0 {303.5*tck+50p} {vdd} {335*tck} {vdd} {335*tck+50p} 0)
Vm1 m1_src 0 PWL(0 0 {43*tck} 0 {43*tck+50p} {vdd} {163.5*tck} {vdd} {163.5*tck+50p} 0 {195*tck} 0 {195*tck+50p} {vdd} {303.5*tck} {vdd} {303.5*tck+50p} 0 {335*tck} 0 {335*tck+50p} {vdd})
Vm0 m0_src 0 PWL(0 0 {43*tck} 0 {43*tck+50p} {vdd} {163.5*tck} {vdd} {163.5*tck+50p} 0 {195*tck} 0 {195*tck+50p} {vdd} {303.5*tck} {vdd} {303.5*tck+50p} 0 {335*tck} 0 {335*tck+50p} {vdd})
Vs2 s2_src 0 PWL(0 0)
Vs1 s1_src 0 PWL(0 0 {106.5*tck} 0 {106.5*tck+50p} {vdd} {163.5*tck} {vdd} {163.5*tck+50p} 0 {246.5*tck} 0 {246.5*tck+50p} {vdd} {303.5*tck} {vdd} {303.5*tck+50p} 0 {361.5*tck} 0 {361.5*tck+50p} {vdd})
Vs0 s0_src 0 PWL(0 0 {81*tck} 0 {81*tck+50p} {vdd} {106.5*tck} {vdd} {106.5*tck+50p} 0 {134*tck} 0 {134*tck+50p} {vdd} {163.5*tck} {vdd} {163.5*tck+50p} 0 {221*tck} 0 {221*tck+50p} {vdd} {246.5*tck} {vdd} {246.5*tck+50p} 0 {274*tck} 0 {274*tck+50p} {vdd} {303.5*tck} {vdd} {303.5*tck+50p} 0 {349*tck} 0 {349*tck+50p} {vdd} {375.5*tck} {vdd} {375.5*tck+50p} 0)
Vsel sel_src 0 PWL(0 0 {163.5*tck} 0 {163.5*tck+50p} {vdd} {303.5*tck} {vdd} {303.5*tck+50p} 0)
Vrun run_src 0 PWL(0 0 {69*tck} 0 {69*tck+50p} {vdd} {303.5*tck} {vdd} {303.5*tck+50p} 0)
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

.save time v(ck) v(pn) v(ps) v(div) v(rst) v(m2) v(m1) v(m0) v(s2) v(s1) v(s0) v(en_static) v(xcnt.use_nor) v(xcnt.dr) v(vdd) v(vdd_cnt) i(vcnt) v(nor_ok) v(en_nor)
.tran 20p 400n

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider_1000.txt v(ck) v(pn) v(ps) v(div) v(rst) v(m2) v(m1) v(m0) v(s2) v(s1) v(s0) v(en_static) v(xcnt.use_nor) v(xcnt.dr) v(vdd) v(vdd_cnt) i(vcnt) v(nor_ok) v(en_nor)
alterparam fck=750e6
reset
tran 26.7p 533n
wrdata divider_750.txt v(ck) v(pn) v(ps) v(div) v(rst) v(m2) v(m1) v(m0) v(s2) v(s1) v(s0) v(en_static) v(xcnt.use_nor) v(xcnt.dr) v(vdd) v(vdd_cnt) i(vcnt) v(nor_ok) v(en_nor)
.endc

.end
