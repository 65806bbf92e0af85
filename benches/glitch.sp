krinor glitch bench: output multiplexer and spine buffer through switches, band changes, a lost reference and a reset

.param vdd=1.2
.param band=20
.param band_up={band+1}
.param band_jump={band >= 3 ? band-3 : band+5}
.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}

* supplies: output path alone on vpath, so that its power can be read
Vpath vdd_path 0 {vdd}
Vdco vdd_dco 0 {vdd}
Vlog vlog 0 {vdd}

* event times (ns), with ref rising at 3 + 16k and falling at 11 + 16k
*   5         rst_n released after power-up
*   24        sel_ring rises: bypass to ring
*   110, 140  band steps up by one, then jumps down by four
*   157-189   reference lost, two cycles, ring selected
*   200       sel_ring falls: ring to bypass
*   237-269   reference lost, two cycles, bypass selected
*   280       sel_ring rises again
*   320-336   rst_n pulse, with sel_ring low at 321 and the ring stopped at 324
*   360       end, after the reference has passed twice from 339 ns
* A loss of two cycles already skips both falling edges that each two-stage
* synchroniser in the multiplexer needs, so we keep the losses that short.

* reference, gated low during the losses while it is low
Vref_src ref_src 0 PULSE(0 {vdd} 3n 40p 40p 8n 16n)
Vref_ok ref_ok_src 0 PWL(0 {vdd} 157n {vdd} 157.04n 0 189n 0 189.04n {vdd} 237n {vdd} 237.04n 0 269n 0 269.04n {vdd})
Xbuf_ref_ok ref_ok ref_ok_src vlog 0 sg13g2_buf_1
Xgate_ref ref_gated ref_src ref_ok vlog 0 sg13g2_and2_1
Xbuf_ref ref ref_gated vlog 0 sg13g2_buf_2

* logic outputs through kit buffers
Vsel sel_src 0 PWL(0 0 24n 0 24.04n {vdd} 200n {vdd} 200.04n 0 280n 0 280.04n {vdd} 321n {vdd} 321.04n 0)
Xbuf_sel sel_ring sel_src vlog 0 sg13g2_buf_1
Vrst rst_src 0 PWL(0 0 5n 0 5.04n {vdd} 320n {vdd} 320.04n 0 336n 0 336.04n {vdd})
Xbuf_rst rst_n rst_src vlog 0 sg13g2_buf_1
Vdco_en dco_en_src 0 PWL(0 0 0.2n 0 0.24n {vdd} 324n {vdd} 324.04n 0)
Xbuf_dco_en dco_en dco_en_src vlog 0 sg13g2_buf_1
Vbias_en bias_en_src 0 {vdd}
Xbuf_bias_en bias_en bias_en_src vlog 0 sg13g2_buf_1

* band code: one step at 110 ns, several at 140 ns
Vband5 band5_src 0 PWL(0 {bit(band, 5)} 110n {bit(band, 5)} 110.04n {bit(band_up, 5)} 140n {bit(band_up, 5)} 140.04n {bit(band_jump, 5)})
Vband4 band4_src 0 PWL(0 {bit(band, 4)} 110n {bit(band, 4)} 110.04n {bit(band_up, 4)} 140n {bit(band_up, 4)} 140.04n {bit(band_jump, 4)})
Vband3 band3_src 0 PWL(0 {bit(band, 3)} 110n {bit(band, 3)} 110.04n {bit(band_up, 3)} 140n {bit(band_up, 3)} 140.04n {bit(band_jump, 3)})
Vband2 band2_src 0 PWL(0 {bit(band, 2)} 110n {bit(band, 2)} 110.04n {bit(band_up, 2)} 140n {bit(band_up, 2)} 140.04n {bit(band_jump, 2)})
Vband1 band1_src 0 PWL(0 {bit(band, 1)} 110n {bit(band, 1)} 110.04n {bit(band_up, 1)} 140n {bit(band_up, 1)} 140.04n {bit(band_jump, 1)})
Vband0 band0_src 0 PWL(0 {bit(band, 0)} 110n {bit(band, 0)} 110.04n {bit(band_up, 0)} 140n {bit(band_up, 0)} 140.04n {bit(band_jump, 0)})
Xbuf_band5 band5 band5_src vdd_ring 0 sg13g2_buf_1
Xbuf_band4 band4 band4_src vdd_ring 0 sg13g2_buf_1
Xbuf_band3 band3 band3_src vdd_ring 0 sg13g2_buf_1
Xbuf_band2 band2 band2_src vdd_ring 0 sg13g2_buf_1
Xbuf_band1 band1 band1_src vdd_ring 0 sg13g2_buf_1
Xbuf_band0 band0 band0_src vdd_ring 0 sg13g2_buf_1

* fine code at mid-scale (64)
Vfine_hi fine_hi 0 {vdd}
Vfine_lo fine_lo 0 0
Xbuf_fine6 fine6 fine_hi vdd_ring 0 sg13g2_buf_1
Xbuf_fine5 fine5 fine_lo vdd_ring 0 sg13g2_buf_1
Xbuf_fine4 fine4 fine_lo vdd_ring 0 sg13g2_buf_1
Xbuf_fine3 fine3 fine_lo vdd_ring 0 sg13g2_buf_1
Xbuf_fine2 fine2 fine_lo vdd_ring 0 sg13g2_buf_1
Xbuf_fine1 fine1 fine_lo vdd_ring 0 sg13g2_buf_1
Xbuf_fine0 fine0 fine_lo vdd_ring 0 sg13g2_buf_1

* ring on its regulated supply
Xbias bias_en vbn vbp vdd_ring vdd_dco 0 kr_bias
Xldo bias_en vbn vdd_ring vdd_dco vdd_dco 0 kr_ldo
* The regulator's reference filter settles over 23 us. At fast the operating point fell back to a
* pseudo-transient that left it at 0.65 V and the ring stopped, so it starts at the divider's level.
.ic v(xldo.ref)={0.904*vdd} v(xldo.refs)={0.904*vdd} v(xldo.fgate)={0.904*vdd}
Xdco dco_en band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbn vbp ck vdd_dco vdd_ring 0 kr_dco

* ck load: both prescalers running and the counters held in reset with M = 4, S = 0
* The counters hold en_nor low in reset, so the NOR prescaler has its own enable.
Vhold_hi hold_hi 0 {vdd}
Vhold_lo hold_lo 0 0
Vnor_en nor_en_src 0 PWL(0 0 2n 0 2.04n {vdd})
Xbuf_cnt_rst cnt_rst hold_hi vlog 0 sg13g2_buf_1
Xbuf_run_nor run_nor hold_lo vlog 0 sg13g2_buf_1
Xbuf_sel_nor sel_nor hold_lo vlog 0 sg13g2_buf_1
Xbuf_m2 m2 hold_hi vlog 0 sg13g2_buf_1
Xbuf_m1 m1 hold_lo vlog 0 sg13g2_buf_1
Xbuf_m0 m0 hold_lo vlog 0 sg13g2_buf_1
Xbuf_s2 s2 hold_lo vlog 0 sg13g2_buf_1
Xbuf_s1 s1 hold_lo vlog 0 sg13g2_buf_1
Xbuf_s0 s0 hold_lo vlog 0 sg13g2_buf_1
Xbuf_nor_en nor_en nor_en_src vlog 0 sg13g2_buf_1
Xnor ck sel4 nor_en pn vlog 0 kr_presc_nor
Xstatic ck sel5 en_static ps vlog 0 kr_presc_static
Xcnt ck pn ps run_nor sel_nor m2 m1 m0 s2 s1 s0 cnt_rst div sel4 sel5 en_nor en_static nor_ok vlog 0 kr_counters
Cw_ck ck 0 10f $ wire estimate
Cw_pn pn 0 3f $ wire estimate
Cw_ps ps 0 3f $ wire estimate

* output path
Xmux ref ck sel_ring rst_n mux_out ack vdd_path 0 kr_outmux
Cw_mux_out mux_out 0 2f $ wire estimate
Xspine mux_out spine vdd_path 0 kr_spinebuf
* spine: 14.1 um square MIM is 0.30 pF at typical (0.27 fast, 0.33 slow)
Xspine_load spine 0 cap_cmim w=14.1u l=14.1u

* ack goes to one logic input
Xload_ack load_ack ack vlog 0 sg13g2_buf_1

* A 1 TOhm shunt on every node lets the operating point converge at ss and -40 C, where
* the dynamic nodes of the counters, held in reset, leak too little to be defined.
.option rshunt=1e12

* Solver and operating point
* Gmin stepping fails on this netlist and source stepping finds the operating
* point, so we skip gmin stepping. KLU solves the same matrix as the default
* solver in about three quarters of the time.
.option klu gminsteps=0

.save time v(ck) v(ref) v(sel_ring) v(rst_n) v(spine) v(vdd_path) i(vpath) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0) v(mux_out) v(ack) v(dco_en) v(pn) v(ps)

.control
set wr_singlescale
set wr_vecnames

* Search for the band nearest 1.0 GHz at this corner, fine code at mid-scale,
* from short runs. Higher codes run slower. Rises 2 to 4 come within 14 ns down
* to 300 MHz; only a ring above 0.8 GHz is timed again over rises 3 to 9, so
* that no measure can fail.
* The period is close to linear in the band code, so each next code is
* interpolated from the last two runs (the first from a slope of 5% of the band 0
* period a code) and kept inside the bracket. A monotonic curve gives the same
* bracket and pick as a bisection in three or four runs instead of six. After
* five runs the search falls back to halving the bracket.
let lo = 0
let hi = 63
let f_lo = 1e9
let f_hi = 1e9
let slope = 0.05
let runs = 0
let mid = 31
let band_last = 0
let period_last = 0
while hi - lo > 1
  alterparam band = $&mid
  reset
  tran 20p 14n
  meas tran t_coarse_first when v(ck)=0.6 rise=2 > /dev/null
  meas tran t_coarse_last when v(ck)=0.6 rise=4 > /dev/null
  let f_mid = 2 / (t_coarse_last - t_coarse_first)
  if f_mid > 0.8e9
    meas tran t_first when v(ck)=0.6 rise=3 > /dev/null
    meas tran t_last when v(ck)=0.6 rise=9 > /dev/null
    let f_mid = 6 / (t_last - t_first)
  end
  if f_mid > 1e9
    let lo = mid
    let f_lo = f_mid
  else
    let hi = mid
    let f_hi = f_mid
  end
  let runs = runs + 1

  * next code
  let period = 1 / f_mid
  let target = floor((lo + hi) / 2)
  if runs = 1
    let target = floor((1e-9 * (1 + slope * mid) / period - 1) / slope + 0.5)
  end
  if runs > 1 & runs < 5 & period <> period_last
    let target = floor(mid + (1e-9 - period) * (mid - band_last) / (period - period_last) + 0.5)
  end
  let band_last = mid
  let period_last = period
  let mid = target
  if mid < lo + 1
    let mid = lo + 1
  end
  if mid > hi - 1
    let mid = hi - 1
  end
end
let pick = hi
let f_pick = f_hi
if abs(f_lo - 1e9) < abs(f_hi - 1e9)
  let pick = lo
  let f_pick = f_lo
end
let f_pick_mhz = f_pick / 1e6
echo glitch: band $&pick, ring near $&f_pick_mhz MHz at fine 64

alterparam band = $&pick
reset
tran 20p 360n
wrdata glitch.txt v(ck) v(ref) v(sel_ring) v(rst_n) v(spine) v(vdd_path) i(vpath) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0) v(mux_out) v(ack) v(dco_en) v(pn) v(ps)
.endc

.end
