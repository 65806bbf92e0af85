krinor dco bench: band table at fine 0 and 127, supply pushing at 1 GHz

.param vdd=1.2
.param band=0 fine=0 dvdd=0

* supplies: ring, tap buffer and bias on vdut, everything else on vlog
Vdut vdut 0 {vdd+dvdd}
Vlog vlog 0 {vdd+dvdd}

* band and fine codes through kit buffers
Vcb5 cb5 0 {vdd*(floor(band/32)-2*floor(band/64))}
Vcb4 cb4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Vcb3 cb3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vcb2 cb2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vcb1 cb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vcb0 cb0 0 {vdd*(band-2*floor(band/2))}
Vcf6 cf6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Vcf5 cf5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Vcf4 cf4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Vcf3 cf3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Vcf2 cf2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Vcf1 cf1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Vcf0 cf0 0 {vdd*(fine-2*floor(fine/2))}
Xbb5 band5 cb5 vlog 0 sg13g2_buf_1
Xbb4 band4 cb4 vlog 0 sg13g2_buf_1
Xbb3 band3 cb3 vlog 0 sg13g2_buf_1
Xbb2 band2 cb2 vlog 0 sg13g2_buf_1
Xbb1 band1 cb1 vlog 0 sg13g2_buf_1
Xbb0 band0 cb0 vlog 0 sg13g2_buf_1
Xbf6 fine6 cf6 vlog 0 sg13g2_buf_1
Xbf5 fine5 cf5 vlog 0 sg13g2_buf_1
Xbf4 fine4 cf4 vlog 0 sg13g2_buf_1
Xbf3 fine3 cf3 vlog 0 sg13g2_buf_1
Xbf2 fine2 cf2 vlog 0 sg13g2_buf_1
Xbf1 fine1 cf1 vlog 0 sg13g2_buf_1
Xbf0 fine0 cf0 vlog 0 sg13g2_buf_1

* enables: bias on from the start, ring released at 0.2 ns
Vcbias cbias 0 {vdd}
Xbbias bias_en cbias vlog 0 sg13g2_buf_1
Vcen cen 0 PULSE(0 {vdd} 0.2n 40p 40p 1 2)
Xben dco_en cen vlog 0 sg13g2_buf_1

Xbias bias_en vbn vbp vdut 0 kr_bias
Xdco dco_en band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbn vbp ck vdut 0 kr_dco

* ck load: the output multiplexer on bypass and both prescalers running
* The counters' ck input (14.4 fF) is stood in for by an inv_4 and an inv_2,
* because with the counters in place every one of the 128 runs needs source
* stepping to find its operating point.
Vhold_hi hold_hi 0 {vdd}
Vhold_lo hold_lo 0 0
Vpre_en pre_en_src 0 PWL(0 0 2n 0 2.04n {vdd})
Xbhold_ref mux_ref hold_lo vlog 0 sg13g2_buf_1
Xbhold_sel sel_ring hold_lo vlog 0 sg13g2_buf_1
Xbhold_rst_n rst_n hold_hi vlog 0 sg13g2_buf_1
Xbhold_sel4 sel4 hold_hi vlog 0 sg13g2_buf_1
Xbhold_sel5 sel5 hold_lo vlog 0 sg13g2_buf_1
Xbpre_en pre_en pre_en_src vlog 0 sg13g2_buf_1
Xmux mux_ref ck sel_ring rst_n mux_out ack vlog 0 kr_outmux
Xnor ck sel4 pre_en pn vlog 0 kr_presc_nor
Xstatic ck sel5 pre_en ps vlog 0 kr_presc_static
Xld_cnt4 ld_cnt4 ck vlog 0 sg13g2_inv_4
Xld_cnt2 ld_cnt2 ck vlog 0 sg13g2_inv_2
Xld_pn ld_pn pn vlog 0 sg13g2_inv_1
Xld_ps ld_ps ps vlog 0 sg13g2_inv_1
Xld_mux ld_mux mux_out vlog 0 sg13g2_inv_1
Cw_ck ck 0 10f $ wire estimate
Cw_pn pn 0 3f $ wire estimate
Cw_ps ps 0 3f $ wire estimate

.control
* Each run starts from the parked ring and times rising edges 5 to 13 of ck.
* The time step follows the previous run's period (50 steps a cycle).
echo band fine f_mhz p_mw > dco_sweep.txt
set tper = 1e-9
set first = 1
set best = -1
set bestd = 1e9
set near = -1
set neard = 1e9
set b = 0
while $b lt 64
  set fc = 0
  while $fc le 127
    alterparam band = $b
    alterparam fine = $fc
    reset
    let tstep = $tper/50
    let tstop = 0.3e-9 + 17*$tper
    if $first eq 1
      let tstep = 8e-12
      let tstop = 16e-9
      set first = 0
    end
    tran $&tstep $&tstop
    meas tran ta when v(ck)=0.6 rise=5 > /dev/null
    meas tran tb when v(ck)=0.6 rise=13 > /dev/null
    meas tran iavg avg i(vdut) from=$&ta to=$&tb > /dev/null
    meas tran vsup avg v(vdut) from=$&ta to=$&tb > /dev/null
    let f = 8/(tb-ta)/1e6
    let p = -iavg*vsup*1e3
    let per = (tb-ta)/8
    set tper = "$&per"
    echo $b $fc $&f $&p >> dco_sweep.txt
    if $fc eq 0
      set f0v = "$&f"
    end
    let fc1 = $fc + 127
    set fc = "$&fc1"
  end
  let mid = ($f0v + f)/2
  let d = abs(mid - 1000)
  if d lt $neard
    set neard = "$&d"
    set near = $b
    set nearf = "$&mid"
  end
  if ($f0v ge 1000) and (f le 1000) and (d lt $bestd)
    set bestd = "$&d"
    set best = $b
    set bestf = "$&mid"
  end
  let b1 = $b + 1
  set b = "$&b1"
end

* Power and supply pushing at mid-scale fine in the band used at 1 GHz
* (the nearest band if none holds it), at the nominal supply and 10 mV
* either side.
if $best lt 0
  set best = $near
  set bestf = $nearf
end
let tmid = 1e-6/$bestf
set tmidv = "$&tmid"
echo band fine dvdd_mv f_mhz p_mw > dco_mid.txt
alterparam band = $best
alterparam fine = 64
foreach dv 0 0.01 -0.01
  alterparam dvdd = $dv
  reset
  let tstep = $tmidv/50
  let tstop = 0.3e-9 + 17*$tmidv
  tran $&tstep $&tstop
  meas tran ta when v(ck)=0.6 rise=5 > /dev/null
  meas tran tb when v(ck)=0.6 rise=13 > /dev/null
  meas tran iavg avg i(vdut) from=$&ta to=$&tb > /dev/null
  meas tran vsup avg v(vdut) from=$&ta to=$&tb > /dev/null
  let f = 8/(tb-ta)/1e6
  let p = -iavg*vsup*1e3
  let dmv = $dv*1000
  echo $best 64 $&dmv $&f $&p >> dco_mid.txt
end
.endc

.end
