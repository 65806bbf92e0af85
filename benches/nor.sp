* nor: kr_presc_nor correct range, power and delay

.param vdd=1.2
.param fck=1e9
.param sel=1

Vdd vdd 0 {vdd}
Vnor vddn 0 {vdd}

* clock as from the DCO tap buffer
* With the load below, ck's 10-90% edges at slow (ss, 1.14 V, 125 C) and 1 GHz take
* 167 ps rising and 134 ps falling with the cells extracted, against about 170 ps and
* 150 ps on chip (build/signoff/kr_presc_nor.sim.nor-slow, 2026-12-23).
Vck cksrc 0 PULSE(0 {vdd} 0 80p 80p {0.5/fck-80p} {1/fck})
Xckd1 ckd cksrc vdd 0 sg13g2_inv_1
Xckd2 ck ckd vdd 0 sg13g2_inv_2

* ck load besides the counter under test
* The static prescaler's clock gate, ckb = NOR(ck, enb), puts 2.4 um of NMOS and 3.2 um
* of PMOS gate on ck. A kit nor2_2 and nor2_1 with B held high, as enb is while that
* counter is parked, put 2.22 um and 3.36 um there, the same 5.6 um of gate within 0.4 %.
* Kit cells also stand in for the clock inputs of kr_counters (its clock buffer and
* flip-flops) and kr_outmux.
Xtie parked vdd 0 sg13g2_tiehi
Xstatic2 nc_static2 ck parked vdd 0 sg13g2_nor2_2
Xstatic1 nc_static1 ck parked vdd 0 sg13g2_nor2_1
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

* Walk and bisection
* The walk steps out from 1 GHz through the list below, which runs from 1 MHz to 8 GHz.
* Each way it stops at the first failure and bisects between the last pass and that
* failure, on a 25 MHz grid above 250 MHz and to one significant figure below. Named
* frequencies that the walk did not reach run last, so 500, 750, 1000, 1250 and 1500 MHz
* always run. Each frequency runs both moduli. The check here only steers the walk (every
* out rise on its slot, out at full swing, ck through 20 % and 80 % of the supply).
* krinor.post.nor judges every written run again, edge by edge, and prints the figures.
* A run in which the two clock cells no longer swing ck through 20 % and 80 % counts as
* failed, and the post then names that end of the range as the bench's, not the counter's.
* Below 10 MHz the runs use gear. With trap, ngspice at times stopped there with
* "Timestep too small" at ckd or ck, which voids the whole run, and took about seventy
* times the points that gear takes there. Gear stalled the same way once at 0.3 MHz, so
* the list ends at 1 MHz (nor-bench-time-step.md).
.control
set wr_singlescale
set wr_vecnames

compose flist values 1 3 10 30 100 200 500 750 1000 1250 1500 2000 2500 3000 3500 4000 4500 5000 5500 6000 7000 8000
let nf = length(flist)
let icentre = 0
while flist[icentre] < 1000
  let icentre = icentre + 1
end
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
    * With trap's default trtol of 7, single steps of up to 200 ps crossed the clock edges
    * below 100 MHz and settled the race inside D1 wrongly. trtol=1 keeps them near 20 ps.
    option trtol=1
    if fm < 10
      option method=gear
    else
      option method=trap
    end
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

    * ck after en: every rise through mid-supply must also pass 80 %, every fall 20 %
    let running = tr gt (3 * per)
    let ckmid = v(ck) gt (vsup / 2)
    let cktop = v(ck) gt (0.8 * vsup)
    let ckbottom = v(ck) lt (0.2 * vsup)
    let nmid = mean(ckmid[1,nm1] * (1 - ckmid[0,nm2]) * running) * length(running)
    let ntop = mean(cktop[1,nm1] * (1 - cktop[0,nm2]) * running) * length(running)
    let nbottom = mean(ckbottom[1,nm1] * (1 - ckbottom[0,nm2]) * running) * length(running)
    if (ntop < nmid - 1.5) | (nbottom < nmid - 1.5)
      let ok = 0
      echo walk: $tag MHz /$n ck short of 20 % or 80 %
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

  * bisection point, or the end of the bisection when none is left between
  if phase = 2
    let lo = uplo
    let hi = uphi
  end
  if phase = 4
    let lo = downlo
    let hi = downhi
  end
  if (phase = 2) | (phase = 4)
    let mid = sqrt(lo * hi)
    let grid = 25
    if mid < 250
      let grid = 10 ^ floor(log10(mid))
    end
    let fnext = grid * floor(mid / grid + 0.5)
    if (fnext <= lo) | (fnext >= hi)
      let phase = phase + 1
    end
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
  if (phase = 2) | (phase = 4)
    let fm = fnext
  end
  if phase = 3
    let i = i - 1
    let fm = flist[i]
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
