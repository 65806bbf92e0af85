krinor dco bench: band table at fine 0 and 127, supply pushing at 1 GHz

.param vdd=1.2
.param dvdd=0
.param sweep=1 slot=5n warm=10n
.param band=0 fine=0
.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}

* supplies: ring, tap buffer and bias on vdut, everything else on vlog
Vdut vdut 0 {vdd+dvdd}
Vlog vlog 0 {vdd+dvdd}

* band and fine codes through kit buffers
* In a sweep the three low band bits count through a group of eight bands, one
* band a slot, and every fine bit rises after the first pass. Each code
* source is a step source in series with a constant one.
Vcb5 cb5 0 {bit(band, 5)}
Vcb4 cb4 0 {bit(band, 4)}
Vcb3 cb3 0 {bit(band, 3)}
Vcs2 cs2 0 PULSE(0 {sweep*vdd} {warm+4*slot-20p} 40p 40p {4*slot-40p} {8*slot})
Vcs1 cs1 0 PULSE(0 {sweep*vdd} {warm+2*slot-20p} 40p 40p {2*slot-40p} {4*slot})
Vcs0 cs0 0 PULSE(0 {sweep*vdd} {warm+slot-20p} 40p 40p {slot-40p} {2*slot})
Vcb2 cb2 cs2 {bit(band, 2)}
Vcb1 cb1 cs1 {bit(band, 1)}
Vcb0 cb0 cs0 {bit(band, 0)}
Vcsf csf 0 PWL(0 0 {warm+8*slot-20p} 0 {warm+8*slot+20p} {sweep*vdd})
Vcf6 cf6 csf {bit(fine, 6)}
Vcf5 cf5 csf {bit(fine, 5)}
Vcf4 cf4 csf {bit(fine, 4)}
Vcf3 cf3 csf {bit(fine, 3)}
Vcf2 cf2 csf {bit(fine, 2)}
Vcf1 cf1 csf {bit(fine, 1)}
Vcf0 cf0 csf {bit(fine, 0)}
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
* because with the counters in place every operating point needs source stepping.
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

* A 1 TOhm shunt on every node lets the operating point converge at ss and -40 C,
* where the dynamic nodes of the counters on ck leak too little to be defined.
.option rshunt=1e12

.control
option klu
save v(ck) i(vdut) v(vdut)
echo band fine f_mhz p_mw > dco_sweep.txt

* Values carried from run to run live in vectors of the constant plot, made
* before the first run and changed only by index, because a plain let after a
* run makes a new vector in that run's plot.
let tfast = vector(1)
let tslow = vector(1)
let group = vector(1)
let index = vector(1)
let band_at = vector(1)
let f0tab = vector(64)
let f127tab = vector(64)

* pilot: band 0 at fine 0, for the first group's time step and slot
alterparam sweep = 0
reset
tran 6p 10n
meas tran ta when v(ck)=0.6 rise=4 > /dev/null
meas tran tb when v(ck)=0.6 rise=8 > /dev/null
let value = (tb - ta)/4
let tfast[0] = value
let value = 1.6*value
let tslow[0] = value

* Sweep, eight groups of eight bands. Each group runs from the parked ring:
* a warm-up, then eighteen slots (bands 0 to 7 at fine 0, two slots for the fine
* lines to settle, bands 2 to 7, 0 and 1 at fine 127). In each slot the first
* 0.7 period is dropped and three whole periods are timed from the next crossing.
* The warm-up is fifteen periods because band 0 reads up to 1.2 % fast for the
* first ten periods after release. The next group's time step and slot follow
* from this group's periods, because its bands are slower.
alterparam sweep = 1
alterparam fine = 0
let group[0] = 0
while group lt 8
  let first = 8*group
  alterparam band = $&first
  let slotv = 4.3*tslow
  let warmv = 15*tfast
  alterparam slot = $&slotv
  alterparam warm = $&warmv
  reset
  let tstep = tfast/50
  let tstop = warmv + 18*slotv
  tran $&tstep $&tstop
  let first = 8*group
  let slotv = 4.3*tslow
  let warmv = 15*tfast
  let settle = 0.7*tslow
  let early = tfast/50
  let index[0] = 0
  while index le 17
    if (index ne 8) and (index ne 9)
      let start = warmv + index*slotv + settle
      let stop = warmv + (index + 1)*slotv
      meas tran ta when v(ck)=0.6 cross=1 td=$&start > /dev/null
      meas tran tb when v(ck)=0.6 cross=7 td=$&start > /dev/null
      meas tran iavg avg i(vdut) from=$&ta to=$&tb > /dev/null
      meas tran vsup avg v(vdut) from=$&ta to=$&tb > /dev/null
      let code = first + index - 8*floor(index/8)
      let fc = 127*(index gt 9)
      * a crossing in the time step that holds start is read just before it
      if (ta lt start - early) or (tb gt stop)
        echo $&code $&fc slot_missed slot_missed >> dco_sweep.txt
      else
        let f = 3/(tb - ta)/1e6
        let p = -iavg*vsup*1e3
        echo $&code $&fc $&f $&p >> dco_sweep.txt
        if fc eq 0
          let f0tab[$&code] = f
        else
          let f127tab[$&code] = f
        end
      end
      let period = (tb - ta)/3
      if index eq 7
        let tfast[0] = period
      end
      if index eq 10
        let slow_first = period
      end
      if index eq 15
        let value = 1.05*period*(period/slow_first)^2
        let tslow[0] = value
      end
    end
    let value = index + 1
    let index[0] = value
  end
  let value = group + 1
  let group[0] = value
end

* Band for 1 GHz: the band whose fine range holds it nearest its mid-scale, or
* the band with the nearest mid-scale if none holds it
let middle = (f0tab + f127tab)/2
let distance = abs(middle - 1000)
let held = (f0tab ge 1000) and (f127tab le 1000)
let score = distance + 1e6*(1 - held)
let band_at[0] = 0
let band_try = 1
while band_try lt 64
  if score[$&band_try] lt score[$&band_at]
    let band_at[0] = band_try
  end
  let band_try = band_try + 1
end
let best = band_at + 0
let fbest = middle[$&best]

* Power and supply pushing at mid-scale fine in that band, at the nominal
* supply and 10 mV either side
let tmid = 1e-6/fbest
set tmidv = "$&tmid"
set bestv = "$&best"
echo band fine dvdd_mv f_mhz p_mw > dco_mid.txt
alterparam sweep = 0
alterparam band = $bestv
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
  echo $bestv 64 $&dmv $&f $&p >> dco_mid.txt
end
.endc

.end
