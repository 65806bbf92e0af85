* kr_pll: the nine analog blocks of krinor and the code buffers from the logic

.subckt kr_pll ref rst_n bias_en dco_en band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 m2 m1 m0 s2 s1 s0 sel_nor run_nor div_rst sel_ring ck div ps q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 nor_ok ring_ack clk_out vdd_dig vdd_bias vdd_dco vdd_tdc vdd_nor vdd_static vdd_cnt vdd_mux vdd_spine vss

* Code buffers
* Every logic output reaches its block through a kit buffer on the digital supply,
* except the band and fine codes: their buffers sit on vdd_ring, so that no band switch
* or fine capacitor gate rises above the ring's own supply (doc/notes/dco-band-switch-stress.md).
Xb_rst_n rst_n_b rst_n vdd_dig vss sg13g2_buf_1
Xb_bias_en bias_en_b bias_en vdd_dig vss sg13g2_buf_1
Xb_dco_en dco_en_b dco_en vdd_dig vss sg13g2_buf_1
Xb_band5 band5_b band5 vdd_ring vss sg13g2_buf_1
Xb_band4 band4_b band4 vdd_ring vss sg13g2_buf_1
Xb_band3 band3_b band3 vdd_ring vss sg13g2_buf_1
Xb_band2 band2_b band2 vdd_ring vss sg13g2_buf_1
Xb_band1 band1_b band1 vdd_ring vss sg13g2_buf_1
Xb_band0 band0_b band0 vdd_ring vss sg13g2_buf_1
Xb_fine6 fine6_b fine6 vdd_ring vss sg13g2_buf_1
Xb_fine5 fine5_b fine5 vdd_ring vss sg13g2_buf_1
Xb_fine4 fine4_b fine4 vdd_ring vss sg13g2_buf_1
Xb_fine3 fine3_b fine3 vdd_ring vss sg13g2_buf_1
Xb_fine2 fine2_b fine2 vdd_ring vss sg13g2_buf_1
Xb_fine1 fine1_b fine1 vdd_ring vss sg13g2_buf_1
Xb_fine0 fine0_b fine0 vdd_ring vss sg13g2_buf_1
Xb_m2 m2_b m2 vdd_dig vss sg13g2_buf_1
Xb_m1 m1_b m1 vdd_dig vss sg13g2_buf_1
Xb_m0 m0_b m0 vdd_dig vss sg13g2_buf_1
Xb_s2 s2_b s2 vdd_dig vss sg13g2_buf_1
Xb_s1 s1_b s1 vdd_dig vss sg13g2_buf_1
Xb_s0 s0_b s0 vdd_dig vss sg13g2_buf_1
Xb_sel_nor sel_nor_b sel_nor vdd_dig vss sg13g2_buf_1
Xb_run_nor run_nor_b run_nor vdd_dig vss sg13g2_buf_1
Xb_div_rst div_rst_b div_rst vdd_dig vss sg13g2_buf_1
Xb_sel_ring sel_ring_b sel_ring vdd_dig vss sg13g2_buf_1

* Bias, ring supply and oscillator
* The ring and its vbp branch run from vdd_ring, which kr_ldo regulates from vdd_dco. The tap buffer's
* output stage stays on vdd_dco, so ck keeps its full swing into the prescalers.
Xbias bias_en_b vbn vbp vdd_ring vdd_bias vss kr_bias
Xldo bias_en_b vbn vdd_ring vdd_bias vdd_dco vss kr_ldo
Xdco dco_en_b band5_b band4_b band3_b band2_b band1_b band0_b fine6_b fine5_b fine4_b fine3_b fine2_b fine1_b fine0_b vbn vbp ck vdd_dco vdd_ring vss kr_dco

* Prescalers and counters
Xnor ck sel4 en_nor pn vdd_nor vss kr_presc_nor
Xstatic ck sel5 en_static ps vdd_static vss kr_presc_static
Xcnt ck pn ps run_nor_b sel_nor_b m2_b m1_b m0_b s2_b s1_b s0_b div_rst_b div sel4 sel5 en_nor en_static nor_ok vdd_cnt vss kr_counters

* Phase detector
Xtdc ref div q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd_tdc vss kr_tdc

* Output
Xmux ref ck sel_ring_b rst_n_b mux_out ring_ack vdd_mux vss kr_outmux
Xspine mux_out clk_out vdd_spine vss kr_spinebuf

* Wire estimates
Cw_ck ck vss 10f
Cw_pn pn vss 3f
Cw_ps ps vss 3f
Cw_div div vss 5f
Cw_ref ref vss 5f
Cw_mux mux_out vss 3f
Cw_vbn vbn vss 3f
Cw_vbp vbp vss 3f

.ends kr_pll
