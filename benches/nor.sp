* nor: kr_presc_nor correct range, power and delay

.param vdd=1.2
.param fck=1e9
.param sel=1

Vdd vdd 0 {vdd}
Vnor vddn 0 {vdd}

* clock, through two kit inverters standing in for the DCO tap buffer
Vck cksrc 0 PULSE(0 {vdd} 0 40p 40p {0.5/fck-40p} {1/fck})
Xckd1 ckd cksrc vdd 0 sg13g2_inv_2
Xckd2 ck ckd vdd 0 sg13g2_inv_4

* enable rises a quarter period after the third ck rise, while ck is high
Ven ensrc 0 PWL(0 0 {2.25/fck} 0 {2.25/fck+40p} {vdd})
Xend en ensrc vdd 0 sg13g2_buf_2
Vsel selsrc 0 {sel*vdd}
Xseld sel4 selsrc vdd 0 sg13g2_buf_2

Xdut ck sel4 en out vddn 0 kr_presc_nor

* out load: two inv_1 stand in for the TSPC clock input of kr_counters, plus the wire to it
Xload1 load1 out vdd 0 sg13g2_inv_1
Xload2 load2 out vdd 0 sg13g2_inv_1
Cw_out out 0 2f $ wire estimate

* Search for the ends of the correct range around 1 GHz. A coarse 200 MHz walk from 1 GHz,
* then bisection to 25 MHz, picks the frequencies, both moduli each. The check here only
* steers the search (every out rise on its slot, full swing). krinor.post.nor judges every
* written run again, edge by edge, and prints the figures.
.control
set wr_singlescale
set wr_vecnames

let fstep = 25
let fcoarse = 200
let ffloor = 100
let fceil = 2500
let fm = 1000
let phase = 0
let uplo = 1000
let uphi = 0
let downlo = 0
let downhi = 1000

while phase < 5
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
  echo search: $tag MHz ok $&ok

  let was = phase
  if was = 0
    if ok = 1
      let phase = 1
      let fm = fm + fcoarse
    else
      let phase = 5
    end
  end
  if was = 1
    if ok = 1
      let uplo = fm
      let fm = fm + fcoarse
      if fm > fceil
        let fm = fceil
      end
      if uplo >= fceil
        let phase = 3
      end
    else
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
  if phase = 2
    if uphi - uplo > fstep
      let fm = fstep * floor((uplo + uphi) / (2 * fstep))
    else
      let phase = 3
    end
  end
  if (phase = 3) & (was < 3)
    let fm = downhi - fcoarse
  else
    if was = 3
      if ok = 1
        let downhi = fm
        let fm = fm - fcoarse
        if fm < ffloor
          let fm = ffloor
        end
        if downhi <= ffloor
          let phase = 5
        end
      else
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
    if phase = 4
      if downhi - downlo > fstep
        let fm = fstep * floor((downlo + downhi) / (2 * fstep))
      else
        let phase = 5
      end
    end
  end
end
.endc

.end
