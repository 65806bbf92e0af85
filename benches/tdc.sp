TDC transfer: div swept up and down across ref, one offset a cycle

.param vdd=1.2

* Supplies
* The TDC has its own supply so that its power can be read apart from the buffers.
Vdd vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}

* Clocks
* ref is a 62.5 MHz square wave with 50 ps edges. div rises once a ref cycle and
* stays high for two periods of a 1 GHz ck, as the counters make it. Over the first
* 101 cycles it comes 12 ps later each cycle, from -600 ps to +600 ps, and over the
* next 50 it comes back down from +288 ps to -300 ps over the same offsets, as the
* loop's phase does from late. div_path, the div path's delay beyond the ref path at
* typical, is taken off the source times.
.param div_path=245p
Vref ref_src 0 PULSE(0 {vdd} 2n 50p 50p 7.95n 16n)
Vdiv_up div_mid 0 PULSE({vdd} 0 {1.4n-div_path} 375p 500p 1.625n 16.012n 101)
Vdiv_down div_src div_mid PULSE(0 {-vdd} {1618n+288p-div_path} 375p 500p 1.625n 15.988n 50)

* ref as from the reference buffers, loaded by the output multiplexer's ref gates
Xrb1 ref_mid ref_src vdd 0 sg13g2_buf_2
Xrb2 ref ref_mid vdd 0 sg13g2_buf_4
Cw_ref ref 0 5f $ wire estimate
XMRFN_P rfn ref vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMRFN_N rfn ref 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRFP_P nc_rfp rfn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XMRFP_N nc_rfp rfn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XMGR_PA grn ref vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMGR_NA grn ref gr_x 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
XMGR_NB gr_x vdd 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
Cw_rfn rfn 0 1f $ wire estimate
Cw_grn grn 0 1f $ wire estimate

* div as from the counters' retiming flip-flop and output stage
* The source edges and the inv_4 give the ck edges of the divider bench.
Xck ck_div div_src vdd 0 sg13g2_inv_4
Cw_ck ck_div 0 10f $ wire estimate
XMP4 t1b ck_div vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN4 t1b ck_div n2 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN5 n2 vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP5 nc_t1 t1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN6 nc_t1 t1b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Xtick nc_tick t1b vdd 0 sg13g2_buf_2
Cw_t1b t1b 0 0.5f $ wire estimate
XMPD div t1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMND div t1b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Cw_div div 0 5f $ wire estimate

Xtdc ref div q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd_tdc 0 kr_tdc

* Logic inputs
* Each q feeds one kr_ctrl input, which the loop reaches through an adc bridge.
* An inverter and a short wire stand in for that input here.
Xld0 nc_ld0 q0 vdd 0 sg13g2_inv_1
Xld1 nc_ld1 q1 vdd 0 sg13g2_inv_1
Xld2 nc_ld2 q2 vdd 0 sg13g2_inv_1
Xld3 nc_ld3 q3 vdd 0 sg13g2_inv_1
Xld4 nc_ld4 q4 vdd 0 sg13g2_inv_1
Xld5 nc_ld5 q5 vdd 0 sg13g2_inv_1
Xld6 nc_ld6 q6 vdd 0 sg13g2_inv_1
Xld7 nc_ld7 q7 vdd 0 sg13g2_inv_1
Xld8 nc_ld8 q8 vdd 0 sg13g2_inv_1
Xld9 nc_ld9 q9 vdd 0 sg13g2_inv_1
Xld10 nc_ld10 q10 vdd 0 sg13g2_inv_1
Xld11 nc_ld11 q11 vdd 0 sg13g2_inv_1
Xld12 nc_ld12 q12 vdd 0 sg13g2_inv_1
Xld13 nc_ld13 q13 vdd 0 sg13g2_inv_1
Xld14 nc_ld14 q14 vdd 0 sg13g2_inv_1
Xld15 nc_ld15 q15 vdd 0 sg13g2_inv_1
Xld16 nc_ld16 q16 vdd 0 sg13g2_inv_1
Xld17 nc_ld17 q17 vdd 0 sg13g2_inv_1
Xld18 nc_ld18 q18 vdd 0 sg13g2_inv_1
Xld19 nc_ld19 q19 vdd 0 sg13g2_inv_1
Xld20 nc_ld20 q20 vdd 0 sg13g2_inv_1
Xld21 nc_ld21 q21 vdd 0 sg13g2_inv_1
Xld22 nc_ld22 q22 vdd 0 sg13g2_inv_1
Xld23 nc_ld23 q23 vdd 0 sg13g2_inv_1
Xld24 nc_ld24 q24 vdd 0 sg13g2_inv_1
Xld25 nc_ld25 q25 vdd 0 sg13g2_inv_1
Xld26 nc_ld26 q26 vdd 0 sg13g2_inv_1
Xld27 nc_ld27 q27 vdd 0 sg13g2_inv_1
Xld28 nc_ld28 q28 vdd 0 sg13g2_inv_1
Xld29 nc_ld29 q29 vdd 0 sg13g2_inv_1
Xld30 nc_ld30 q30 vdd 0 sg13g2_inv_1
Xld31 nc_ld31 q31 vdd 0 sg13g2_inv_1
Cw_q0 q0 0 3f $ wire estimate
Cw_q1 q1 0 3f $ wire estimate
Cw_q2 q2 0 3f $ wire estimate
Cw_q3 q3 0 3f $ wire estimate
Cw_q4 q4 0 3f $ wire estimate
Cw_q5 q5 0 3f $ wire estimate
Cw_q6 q6 0 3f $ wire estimate
Cw_q7 q7 0 3f $ wire estimate
Cw_q8 q8 0 3f $ wire estimate
Cw_q9 q9 0 3f $ wire estimate
Cw_q10 q10 0 3f $ wire estimate
Cw_q11 q11 0 3f $ wire estimate
Cw_q12 q12 0 3f $ wire estimate
Cw_q13 q13 0 3f $ wire estimate
Cw_q14 q14 0 3f $ wire estimate
Cw_q15 q15 0 3f $ wire estimate
Cw_q16 q16 0 3f $ wire estimate
Cw_q17 q17 0 3f $ wire estimate
Cw_q18 q18 0 3f $ wire estimate
Cw_q19 q19 0 3f $ wire estimate
Cw_q20 q20 0 3f $ wire estimate
Cw_q21 q21 0 3f $ wire estimate
Cw_q22 q22 0 3f $ wire estimate
Cw_q23 q23 0 3f $ wire estimate
Cw_q24 q24 0 3f $ wire estimate
Cw_q25 q25 0 3f $ wire estimate
Cw_q26 q26 0 3f $ wire estimate
Cw_q27 q27 0 3f $ wire estimate
Cw_q28 q28 0 3f $ wire estimate
Cw_q29 q29 0 3f $ wire estimate
Cw_q30 q30 0 3f $ wire estimate
Cw_q31 q31 0 3f $ wire estimate

* Tight truncation error: at the default trtol the line runs up to 100 ps late by its
* last tap, against 1 ps a stage here.
.option trtol=1

* A 1 TOhm shunt on every node. At ss and -40 C the off devices leak so little that the
* matrix has tiny pivots, and each LU factorisation then takes about 40 times as long.
.option rshunt=1e12
.tran 0.32n 2.43u

.control
set wr_singlescale
set wr_vecnames
run
wrdata tdc.txt v(ref) v(div) v(q31) v(q30) v(q29) v(q28) v(q27) v(q26) v(q25) v(q24) v(q23) v(q22) v(q21) v(q20) v(q19) v(q18) v(q17) v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vtdc) v(vdd_tdc)
.endc

.end
