krinor dco bench: band table at fine 0 and 127, power and ring supply pushing near 1 GHz

.param vdd=1.2
.param dvdd=0
.param sweep=1 warm=10n slot0=3n gap=6n slot1=3n
.param band=0 fine=0
.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}

* supplies: the regulator and the tap buffer's output stage on vdut, the bias core on vbsup
* as in kr_pll, the rest on vlog
Vdut vdut 0 {vdd+dvdd}
Vbsup vbsup 0 {vdd}
Vlog vlog 0 {vdd}

* band and fine codes through kit buffers
* In a sweep the three low band bits count through a group of eight bands
* twice, once at fine 0 with slots of slot0 and once at fine 127 with slots of
* slot1. The fine bits rise after the first pass and settle during gap, which
* holds the group's first band. Each low band bit is a constant source in
* series with one pulse train a pass.
Vcb5 cb5 0 {bit(band, 5)}
Vcb4 cb4 0 {bit(band, 4)}
Vcb3 cb3 0 {bit(band, 3)}
Vcs2a cs2a 0 PULSE(0 {sweep*vdd} {warm+4*slot0-20p} 40p 40p {4*slot0-40p} {8*slot0} 1)
Vcs1a cs1a 0 PULSE(0 {sweep*vdd} {warm+2*slot0-20p} 40p 40p {2*slot0-40p} {4*slot0} 2)
Vcs0a cs0a 0 PULSE(0 {sweep*vdd} {warm+slot0-20p} 40p 40p {slot0-40p} {2*slot0} 4)
Vcs2b cs2b cs2a PULSE(0 {sweep*vdd} {warm+8*slot0+gap+4*slot1-20p} 40p 40p {4*slot1-40p} {8*slot1} 1)
Vcs1b cs1b cs1a PULSE(0 {sweep*vdd} {warm+8*slot0+gap+2*slot1-20p} 40p 40p {2*slot1-40p} {4*slot1} 2)
Vcs0b cs0b cs0a PULSE(0 {sweep*vdd} {warm+8*slot0+gap+slot1-20p} 40p 40p {slot1-40p} {2*slot1} 4)
Vcb2 cb2 cs2b {bit(band, 2)}
Vcb1 cb1 cs1b {bit(band, 1)}
Vcb0 cb0 cs0b {bit(band, 0)}
Vcsf csf 0 PWL(0 0 {warm+8*slot0-20p} 0 {warm+8*slot0+20p} {sweep*vdd})
Vcf6 cf6 csf {bit(fine, 6)}
Vcf5 cf5 csf {bit(fine, 5)}
Vcf4 cf4 csf {bit(fine, 4)}
Vcf3 cf3 csf {bit(fine, 3)}
Vcf2 cf2 csf {bit(fine, 2)}
Vcf1 cf1 csf {bit(fine, 1)}
Vcf0 cf0 csf {bit(fine, 0)}
Xbb5 band5 cb5 vring 0 sg13g2_buf_1
Xbb4 band4 cb4 vring 0 sg13g2_buf_1
Xbb3 band3 cb3 vring 0 sg13g2_buf_1
Xbb2 band2 cb2 vring 0 sg13g2_buf_1
Xbb1 band1 cb1 vring 0 sg13g2_buf_1
Xbb0 band0 cb0 vring 0 sg13g2_buf_1
Xbf6 fine6 cf6 vring 0 sg13g2_buf_1
Xbf5 fine5 cf5 vring 0 sg13g2_buf_1
Xbf4 fine4 cf4 vring 0 sg13g2_buf_1
Xbf3 fine3 cf3 vring 0 sg13g2_buf_1
Xbf2 fine2 cf2 vring 0 sg13g2_buf_1
Xbf1 fine1 cf1 vring 0 sg13g2_buf_1
Xbf0 fine0 cf0 vring 0 sg13g2_buf_1

* enables: bias on from the start, ring released at 0.2 ns
Vcbias cbias 0 {vdd}
Xbbias bias_en cbias vlog 0 sg13g2_buf_1
Vcen cen 0 PULSE(0 {vdd} 0.2n 40p 40p 1 2)
Xben dco_en cen vlog 0 sg13g2_buf_1

Xbias bias_en vbn vbp vring vbsup 0 kr_bias
Xldo bias_en vbn vring vbsup vdut 0 kr_ldo
Xdco dco_en band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbn vbp ck vdut vring 0 kr_dco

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
save v(ck) v(xdco.n1) v(xdco.n2) v(xdco.n3) i(vdut) v(vdut) i(vbsup) v(vbsup)
* band plates and code lines, only for the device stress
save v(xdco.bb1_0) v(xdco.bb1_1) v(xdco.bb1_2) v(xdco.bb1_3) v(xdco.bb1_4) v(xdco.bb1_5)
save v(xdco.bb2_0) v(xdco.bb2_1) v(xdco.bb2_2) v(xdco.bb2_3) v(xdco.bb2_4) v(xdco.bb2_5)
save v(xdco.bb3_0) v(xdco.bb3_1) v(xdco.bb3_2) v(xdco.bb3_3) v(xdco.bb3_4) v(xdco.bb3_5)
save v(band0) v(band1) v(band2) v(band3) v(band4) v(band5)
save v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
echo band fine f_mhz p_mw > dco_sweep.txt
echo group span device vdg_low vdg_high vsg_low vsg_high vds_low vds_high > dco_stress.txt

* Values carried from run to run live in vectors of the constant plot, made
* before the first run and changed only by index, because a plain let after a
* run makes a new vector in that run's plot.
let tfast = vector(1)
let tslow0 = vector(1)
let tslow1 = vector(1)
let group = vector(1)
let index = vector(1)
let probe = vector(1)
let band_at = vector(1)
let f0tab = vector(64)
let f127tab = vector(64)
let period0 = vector(8)
let period1 = vector(8)
let readings = vector(3)

* pilot: band 0 at fine 0, for the first group's time step and slots
alterparam sweep = 0
reset
tran 10p 8n
meas tran ta when v(ck)=0.6 rise=3 > /dev/null
meas tran tb when v(ck)=0.6 rise=7 > /dev/null
let value = (tb - ta)/4
let tfast[0] = value
let value = 1.5*value
let tslow0[0] = value
let value = 1.6*tfast
let tslow1[0] = value

* Sweep, eight groups of eight bands, each run from the parked ring.
* Fifteen periods of warm-up come first, because the period still moves in the
* first ten periods after release. A slot drops its first 0.7 period and times
* two whole periods on each of the ring nodes n1, n2 and n3, and the frequency
* is their mean. The ring nodes are read rather than ck, because the running
* prescalers load the tap buffer by their state and move single ck edges by
* up to 0.3 % of a period. The next group's time step and slots follow from
* this group's periods, since its bands are slower.
alterparam sweep = 1
alterparam fine = 0
let group[0] = 0
while group lt 8
  let first = 8*group
  let warmv = 15*tfast
  let slot0v = 3.3*tslow0
  let slot1v = 3.3*tslow1
  let gapv = 2*slot1v
  alterparam band = $&first
  alterparam warm = $&warmv
  alterparam slot0 = $&slot0v
  alterparam slot1 = $&slot1v
  alterparam gap = $&gapv
  reset
  let tstep = tfast/50
  let tstop = warmv + 8*slot0v + gapv + 8*slot1v
  tran $&tstep $&tstop
  let first = 8*group
  let warmv = 15*tfast
  let slot0v = 3.3*tslow0
  let slot1v = 3.3*tslow1
  let gapv = 2*slot1v
  let early = tfast/50
  let settled = 0*time
  let index[0] = 0
  while index le 15
    let pass = floor(index/8)
    let code = first + index - 8*pass
    let fc = 127*pass
    if pass eq 0
      let start = warmv + index*slot0v
      let stop = start + slot0v
      let settle = 0.7*tslow0
    else
      let start = warmv + 8*slot0v + gapv + (index - 8)*slot1v
      let stop = start + slot1v
      let settle = 0.7*tslow1
    end
    let tbegin = start + settle
    let tend = stop - 20e-12
    let settled = settled + (time ge tbegin)*(time le tend)
    let missed = 0
    let probe[0] = 0
    foreach signal xdco.n1 xdco.n2 xdco.n3
      * a failed meas keeps its last value, so each starts from one second
      let c1 = 1
      let c5 = 1
      meas tran c1 when v($signal)=0.6 cross=1 td=$&tbegin > /dev/null
      * A crossing in the time step that holds td is read just before td, and
      * the count after it is then one short. The fifth crossing is therefore
      * counted from a quarter of the fastest period after the first.
      let tnext = c1 + tfast/4
      meas tran c5 when v($signal)=0.6 cross=4 td=$&tnext > /dev/null
      if (c1 lt tbegin - early) or (c5 gt stop)
        let missed = 1
      end
      let readings[$&probe] = 2/(c5 - c1)
      let value = probe + 1
      let probe[0] = value
    end
    meas tran iavg avg i(vdut) from=$&c1 to=$&c5 > /dev/null
    meas tran ibias avg i(vbsup) from=$&c1 to=$&c5 > /dev/null
    meas tran vsup avg v(vdut) from=$&c1 to=$&c5 > /dev/null
    meas tran vbias avg v(vbsup) from=$&c1 to=$&c5 > /dev/null
    if missed
      echo $&code $&fc slot_missed slot_missed >> dco_sweep.txt
    else
      let f = mean(readings)/1e6
      let p = -(iavg*vsup + ibias*vbias)*1e3
      echo $&code $&fc $&f $&p >> dco_sweep.txt
      if fc eq 0
        let f0tab[$&code] = f
      else
        let f127tab[$&code] = f
      end
    end
    let period = 1/mean(readings)
    let slot_index = index - 8*pass
    if pass eq 0
      let period0[$&slot_index] = period
    else
      let period1[$&slot_index] = period
    end
    let value = index + 1
    let index[0] = value
  end

  * Device stress: the extremes of drain, source and gate against each other
  * on every band switch, plate PMOS, fine-DAC device and fine-line capacitor.
  * Span cycle takes the settled part of every slot, so it is the stress that
  * repeats every cycle at each code. Span run takes the group's whole run,
  * with the start from the parked ring and every code change.
  let whole = 0
  foreach span cycle run
    let keep = settled + whole*(1 - settled)
    let whole = 1
    foreach ring 1 2 3
      foreach bit 0 1 2 3 4 5
        let vdg = v(xdco.bb{$ring}_{$bit}) - v(band{$bit})
        let vsg = -v(band{$bit})
        let vds = v(xdco.bb{$ring}_{$bit})
        let dg_low = vecmin(vdg*keep + 10*(1 - keep))
        let dg_high = vecmax(vdg*keep - 10*(1 - keep))
        let sg_low = vecmin(vsg*keep + 10*(1 - keep))
        let sg_high = vecmax(vsg*keep - 10*(1 - keep))
        let ds_low = vecmin(vds*keep + 10*(1 - keep))
        let ds_high = vecmax(vds*keep - 10*(1 - keep))
        echo $&group $span xmb{$ring}_{$bit} $&dg_low $&dg_high $&sg_low $&sg_high $&ds_low $&ds_high >> dco_stress.txt
      end
      foreach bit 3 4 5
        let vdg = v(xdco.bb{$ring}_{$bit}) - v(band{$bit})
        let vsg = v(xdco.n{$ring}) - v(band{$bit})
        let vds = v(xdco.bb{$ring}_{$bit}) - v(xdco.n{$ring})
        let dg_low = vecmin(vdg*keep + 10*(1 - keep))
        let dg_high = vecmax(vdg*keep - 10*(1 - keep))
        let sg_low = vecmin(vsg*keep + 10*(1 - keep))
        let sg_high = vecmax(vsg*keep - 10*(1 - keep))
        let ds_low = vecmin(vds*keep + 10*(1 - keep))
        let ds_high = vecmax(vds*keep - 10*(1 - keep))
        echo $&group $span xmbp{$ring}_{$bit} $&dg_low $&dg_high $&sg_low $&sg_high $&ds_low $&ds_high >> dco_stress.txt
      end
    end
    foreach bit 0 1 2 3 4 5 6
      let vdg = v(xdco.n1) - v(fine{$bit})
      let dg_low = vecmin(vdg*keep + 10*(1 - keep))
      let dg_high = vecmax(vdg*keep - 10*(1 - keep))
      echo $&group $span xmf{$bit} $&dg_low $&dg_high $&dg_low $&dg_high 0 0 >> dco_stress.txt
      let vdg = -v(fine{$bit})
      let dg_low = vecmin(vdg*keep + 10*(1 - keep))
      let dg_high = vecmax(vdg*keep - 10*(1 - keep))
      echo $&group $span xmfd{$bit} $&dg_low $&dg_high $&dg_low $&dg_high 0 0 >> dco_stress.txt
    end
  end

  * next group: the slowest code of each pass grown by this group's spread
  let tfast[0] = period0[7]
  let value = 1.08*period0[7]*(period0[7]/period0[0])^(8/7)
  let tslow0[0] = value
  let value = 1.08*period1[7]*(period1[7]/period1[0])^(8/7)
  let tslow1[0] = value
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

* fine code nearest 1 GHz on a line between the band's two ends
let fine_near = floor(127*(f0tab[$&best] - 1000)/(f0tab[$&best] - f127tab[$&best]) + 0.5)
let fine_near = fine_near*(fine_near gt 0)
let fine_near = fine_near - (fine_near - 127)*(fine_near gt 127)

* Power at mid-scale fine in that band, ring, tap buffer and bias
let tmid = 1e-6/fbest
set tmidv = "$&tmid"
set bestv = "$&best"
set finev = "$&fine_near"
echo band fine f_mhz p_mw > dco_mid.txt
alterparam sweep = 0
alterparam band = $bestv
alterparam fine = 64
alterparam dvdd = 0
reset
let tstep = $tmidv/50
let tstop = 0.3e-9 + 17*$tmidv
tran $&tstep $&tstop
meas tran ta when v(ck)=0.6 rise=5 > /dev/null
meas tran tb when v(ck)=0.6 rise=13 > /dev/null
meas tran iavg avg i(vdut) from=$&ta to=$&tb > /dev/null
meas tran ibias avg i(vbsup) from=$&ta to=$&tb > /dev/null
meas tran vsup avg v(vdut) from=$&ta to=$&tb > /dev/null
meas tran vbias avg v(vbsup) from=$&ta to=$&tb > /dev/null
let f = 8/(tb-ta)/1e6
let p = -(iavg*vsup + ibias*vbias)*1e3
echo $bestv 64 $&f $&p >> dco_mid.txt

* Pushing of vdd_dco at the fine code nearest 1 GHz, through the regulator.
* Only vdut moves and the bias core stays on its own supply at the corner's
* voltage. Each step is its own run from the operating point, so the figure
* is the regulator's rejection at DC times the ring's own pushing. The rises
* are timed after the 45th, because the regulator takes some 30 ns to recover
* from the ring's start and its recovery depends on its headroom.
echo band fine dvdd_dco_mv f_mhz > dco_push.txt
alterparam fine = $finev
foreach dv 0.01 -0.01
  alterparam dvdd = $dv
  reset
  let tstep = $tmidv/50
  let tstop = 0.3e-9 + 55*$tmidv
  tran $&tstep $&tstop
  meas tran ta when v(ck)=0.6 rise=45 > /dev/null
  meas tran tb when v(ck)=0.6 rise=53 > /dev/null
  let f = 8/(tb-ta)/1e6
  let dmv = $dv*1000
  echo $bestv $finev $&dmv $&f >> dco_push.txt
end
.endc

.end
