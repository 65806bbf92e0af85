* nor: kr_presc_nor correct range, power and delay

.param vdd=1.2
.param fck=1e9
.param sel=1

Vdd vdd 0 {vdd}
Vnor vddn 0 {vdd}

* clock as from the DCO tap buffer
* With the load below, ck's 10-90% edges at slow (ss, 1.14 V, 125 C) and 1 GHz take
* 173 ps rising and 137 ps falling, against about 170 ps and 150 ps on chip.
Vck cksrc 0 PULSE(0 {vdd} 0 40p 40p {0.5/fck-40p} {1/fck})
Xckd1 ckd cksrc vdd 0 sg13g2_inv_1
Xckd2 ck ckd vdd 0 sg13g2_inv_2

* ck load besides the counter under test
* The static prescaler sits parked. Kit cells stand in for the clock inputs of
* kr_counters (its clock buffer and flip-flops) and kr_outmux.
Xtie parked vdd 0 sg13g2_tielo
Xstatic ck parked parked nc_static vdd 0 kr_presc_static
Xcounters_ck nc_counters1 ck vdd 0 sg13g2_buf_2
Xcounters_ff nc_counters2 ck vdd 0 sg13g2_inv_1
Xoutmux1 nc_outmux1 ck vdd 0 sg13g2_inv_1
Xoutmux2 nc_outmux2 ck vdd 0 sg13g2_inv_1
Cw_ck ck 0 10f $ wire estimate, tap buffer to all four blocks

* enable rises a quarter period after the third ck rise, while ck is high
* It passes through the same two cells as ck, loaded alike, so that it keeps its place
* against ck at every corner and frequency.
Ven ensrc 0 PWL(0 0 {2.25/fck} 0 {2.25/fck+40p} {vdd})
Xend1 end ensrc vdd 0 sg13g2_inv_1
Xend2 en end vdd 0 sg13g2_inv_2
Cen en 0 25f $ with the en input, about the load on ck
Vsel selsrc 0 {sel*vdd}
Xseld sel4 selsrc vdd 0 sg13g2_buf_2

Xdut ck sel4 en out vddn 0 kr_presc_nor

* out load: two inv_1 stand in for the TSPC clock input of kr_counters, plus the wire to it
Xload1 load1 out vdd 0 sg13g2_inv_1
Xload2 load2 out vdd 0 sg13g2_inv_1
Cw_out out 0 2f $ wire estimate

* The walk steps out from 1 GHz through a list that holds the 100 MHz floor, 200 MHz,
* the frequencies of the limits (500, 750, 1000, 1250 and 1500 MHz) and a 500 MHz grid up
* to the 4 GHz ceiling. Each way it stops at the first failure and bisects to 25 MHz from
* it. Named frequencies that the walk did not reach run last. Each frequency runs both
* moduli. The check here only steers the walk (every out rise on its slot, full swing).
* krinor.post.nor judges every written run again, edge by edge, and prints the figures.
.control
set wr_singlescale
set wr_vecnames

compose flist values 100 200 500 750 1000 1250 1500 2000 2500 3000 3500 4000
let nf = length(flist)
let icentre = 4
let fstep = 25
let i = icentre
let fm = flist[i]
let phase = 0
let upfail = nf
let downfail = -1
let uplo = 0
let uphi = 0
let downlo = 0
let downhi = 0

while phase < 6
  let ok = 1
  let fhz = fm * 1e6
  alterparam fck = $&fhz
  set tag = "$&fm"

  foreach n 4 5
    let nn = $n
    let selv = nn lt 4.5
    alterparam sel = $&selv
    reset
    let per = 1e-6 / fm
    let tstep = per / 50
    let tstop = per * (7 + 9 * nn)
    tran $&tstep $&tstop
    wrdata nor_{$tag}_{$n}.txt v(vdd) v(ck) v(en) v(out) i(vnor)

    * out rises after the second, skipping the first out period
    let np = length(time)
    let nm1 = np - 1
    let nm2 = np - 2
    let vsup = mean(v(vdd))
    let high = v(out) gt (vsup / 2)
    let rise = high[1,nm1] * (1 - high[0,nm2])
    let tr = time[1,nm1]
    let trise = tr * rise + (1 - rise)
    let tfirst = vecmin(trise)
    let tsecond = vecmin(trise + (trise le tfirst))
    let after = tr gt tsecond
    let slot = (tr - tsecond) / (nn * per)
    let offslot = abs(slot - floor(slot + 0.5)) gt (0.5 / nn)
    let nrise = mean(rise * after) * length(rise)
    let nbad = mean(rise * after * offslot) * length(rise)
    let vtop = vecmax(v(out) * (time gt tsecond))
    let vbottom = vecmin(v(out) + 10 * (time le tsecond))
    if (nbad > 0.5) | (nrise < 7.5) | (vtop < 0.9 * vsup) | (vbottom > 0.1 * vsup)
      let ok = 0
    end
  end
  echo walk: $tag MHz ok $&ok

  * next frequency
  let was = phase
  if was = 0
    if ok = 1
      let phase = 1
    else
      let upfail = icentre
      let downfail = icentre
      let phase = 5
    end
  end
  if was = 1
    if ok = 1
      if i >= nf - 1
        let phase = 3
      end
    else
      let upfail = i
      let uplo = flist[i - 1]
      let uphi = fm
      let phase = 2
    end
  end
  if was = 2
    if ok = 1
      let uplo = fm
    else
      let uphi = fm
    end
  end
  if was = 3
    if ok = 1
      if i <= 0
        let phase = 5
      end
    else
      let downfail = i
      let downhi = flist[i + 1]
      let downlo = fm
      let phase = 4
    end
  end
  if was = 4
    if ok = 1
      let downhi = fm
    else
      let downlo = fm
    end
  end

  if (phase = 2) & (uphi - uplo <= fstep)
    let phase = 3
  end
  if (phase = 4) & (downhi - downlo <= fstep)
    let phase = 5
  end
  if (phase = 3) & (was < 3)
    let i = icentre
  end
  if (phase = 5) & (was < 5)
    let i = -1
  end

  if phase = 1
    let i = i + 1
    let fm = flist[i]
  end
  if phase = 2
    let fm = fstep * floor((uplo + uphi) / (2 * fstep))
  end
  if phase = 3
    let i = i - 1
    let fm = flist[i]
  end
  if phase = 4
    let fm = fstep * floor((downlo + downhi) / (2 * fstep))
  end
  if phase = 5
    let pending = 1
    while (pending = 1) & (i < nf - 1)
      let i = i + 1
      let fm = flist[i]
      let named = (fm eq 500) | (fm eq 750) | (fm eq 1000) | (fm eq 1250) | (fm eq 1500)
      if named & ((i > upfail) | (i < downfail))
        let pending = 0
      end
    end
    if pending = 1
      let phase = 6
    end
  end
end
.endc

.end
