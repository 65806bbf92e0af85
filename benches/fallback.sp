Static 4/5 fallback counter: correct range in both moduli, power and delay at 1.0 GHz

.param vdd=1.2
.param tck=1n modsel=1

* Supplies
* The counter has its own supply so that its power is read apart from the drivers.
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* Clock as from the DCO tap buffer
* With the load below, ck's 10-90% edges at slow (ss, 1.14 V, 125 C) and 1 GHz take
* 200 ps rising and 145 ps falling, against about 170 ps and 150 ps on chip. The running
* counter loads ck more than a parked one, so the nor bench's edges are faster.
Vck ck_src 0 PULSE(0 {vdd} {tck/2} 40p 40p {tck/2-40p} {tck})
Xckb1 ck_mid ck_src vdd 0 sg13g2_inv_1
Xckb2 ck ck_mid vdd 0 sg13g2_inv_2

* ck load besides the counter under test
* The NOR prescaler sits parked. Kit cells stand in for the clock inputs of
* kr_counters (its clock buffer and flip-flops) and kr_outmux.
Xtie parked vdd 0 sg13g2_tielo
Xnor ck parked parked nc_nor vdd 0 kr_presc_nor
Xcounters_ck nc_counters1 ck vdd 0 sg13g2_buf_2
Xcounters_ff nc_counters2 ck vdd 0 sg13g2_inv_1
Xoutmux1 nc_outmux1 ck vdd 0 sg13g2_inv_1
Xoutmux2 nc_outmux2 ck vdd 0 sg13g2_inv_1
Cw_ck ck 0 10f $ wire estimate, tap buffer to all four blocks

* Enable and modulus control as from kr_counters
* en rises 0.3 period after a ck falling edge. Where that is too late for the next
* rising edge, the count starts an edge later, within the periods that are skipped.
* en passes through the same two cells as ck, loaded alike, so that it keeps its place
* against ck at every corner and frequency.
Ven en_src 0 PWL(0 0 {3.3*tck} 0 {3.3*tck+40p} {vdd})
Vsel sel_src 0 {modsel*vdd}
Xenb1 en_mid en_src vdd 0 sg13g2_inv_1
Xenb2 en en_mid vdd 0 sg13g2_inv_2
Cw_en en 0 25f $ with the en input, about the load on ck
Xselb sel5 sel_src vdd 0 sg13g2_buf_1
Cw_sel5 sel5 0 2f $ wire estimate

Xdut ck sel5 en out vdd_dut 0 kr_presc_static

* Load: the swallow and program counters and the logic's Gray counter
* Two sg13g2_inv_1 and one sg13g2_buf_1 stand in for their clock inputs.
Xld1 nc_ld1 out vdd 0 sg13g2_inv_1
Xld2 nc_ld2 out vdd 0 sg13g2_inv_1
Xld3 nc_ld3 out vdd 0 sg13g2_buf_1
Cw_out out 0 10f $ wire estimate, to kr_counters and the logic

.control
set wr_singlescale
set wr_vecnames
set ext = .txt
save ck out en sel5 vdd vdut#branch

* The search, one input frequency an iteration
* Each frequency runs divide by 5 and then, if that passed, divide by 4.
* phase 1 runs 750 MHz and then the 100 MHz floor, 2 bisects a failure at the floor,
* 3 bisects between 750 MHz and the 6 GHz ceiling, 4 runs the ceiling itself when
* nothing below it failed, 5 ends. The counter is static logic, which has no
* low-frequency limit and only a speed limit at the top, so a pass holds for every
* frequency between it and 750 MHz.
* The verdict here only steers the search. The post script judges every run
* again from its waveform and refuses a search whose steering it disagrees with.
echo "# file frequency_hz modulus verdict" > fallback_runs.txt
let run_index = 0
let phase = 1
let f = 750e6
let lo_pass = 0
let lo_fail = 0
let hi_pass = 0
let hi_fail = 0
let step_down = 650e6
let f_bottom = 100e6
let f_ceiling = 6e9
let resolution = 25e6

while phase < 5
  let passed = 1
  let nmod = 5
  while nmod > 3
    let period = 1/f
    let selected = nmod - 4
    alterparam tck = $&period
    alterparam modsel = $&selected
    reset
    let tstep = period/50
    let tstop = (8 + 12*nmod)*period
    tran $&tstep $&tstop 0 $&tstep

    * edges on the sample grid, from 3 out periods after en to a period before the end
    * The window opens and closes on ck rises, so that no out edge straddles an end.
    let vd = mean(v(vdd))
    let count = length(time)
    let ck_high = v(ck) gt 0.5*vd
    let ck_rise = ck_high[1,count-1]*(1 - ck_high[0,count-2])
    let tr = time[1,count-1]
    let settled = ck_rise*(tr gt (5 + 3*nmod)*period)
    let opens = vecmin(tr*settled + tstop*(1 - settled))
    let closes = vecmax(tr*ck_rise*(tr lt tstop - period))
    let later = (tr ge opens)*(tr lt closes)
    let out_mid = v(out) gt 0.5*vd
    let out_rise = out_mid[1,count-1]*(1 - out_mid[0,count-2])
    let out_low = v(out) gt 0.1*vd
    let low_rise = out_low[1,count-1]*(1 - out_low[0,count-2])
    let out_top = v(out) gt 0.9*vd
    let top_rise = out_top[1,count-1]*(1 - out_top[0,count-2])
    let rises = mean(out_rise*later)*(count - 1)
    let rises_low = mean(low_rise*later)*(count - 1)
    let rises_top = mean(top_rise*later)*(count - 1)

    * ck edges less nmod per out edge, sampled at each out edge, stays constant
    * exactly when every out period holds nmod ck periods
    let index = vector(count - 1) + 1
    let lead = avg(ck_rise)*index - nmod*avg(out_rise)*index
    let lead_max = vecmax((lead + 1e4)*out_rise*later) - 1e4
    let lead_min = 1e4 - vecmax((1e4 - lead)*out_rise*later)
    let ok = (rises gt 8.5)*(abs(rises_low - rises) lt 0.5)*(abs(rises_top - rises) lt 0.5)*(abs(lead_max - lead_min) lt 0.5)

    set label = $&run_index
    set fname = fallback_run_$label$ext
    wrdata $fname v(ck) v(out) v(en) v(sel5) v(vdd)
    echo "$fname $&f $&nmod $&ok" >> fallback_runs.txt
    let run_index = run_index + 1
    if ok < 0.5
      let passed = 0
      let nmod = 0
    else
      let nmod = nmod - 1
    end
  end

  * next frequency
  let f_next = 0
  if phase = 1
    if passed > 0.5
      let lo_pass = f
      if f > f_bottom + 1e6
        let f_next = f - step_down
        if f_next < f_bottom
          let f_next = f_bottom
        end
      else
        let phase = 3
      end
    else
      if f > 749e6
        let phase = 5
      else
        let lo_fail = f
        let phase = 2
      end
    end
  else
    if phase = 2
      if passed > 0.5
        let lo_pass = f
      else
        let lo_fail = f
      end
      if lo_pass - lo_fail > resolution
        let f_next = (lo_pass + lo_fail)/2
      else
        let phase = 3
      end
    else
      if phase = 3
        if passed > 0.5
          let hi_pass = f
        else
          let hi_fail = f
        end
        if hi_fail - hi_pass > resolution
          let f_next = (hi_pass + hi_fail)/2
        else
          if hi_fail > f_ceiling - 1e6
            let f_next = f_ceiling
            let phase = 4
          else
            let phase = 5
          end
        end
      else
        if passed > 0.5
          let hi_pass = f
        end
        let phase = 5
      end
    end
  end
  if phase = 2
    if f_next < 1
      let f_next = (lo_pass + lo_fail)/2
    end
  end
  if phase = 3
    if f_next < 1
      let hi_pass = 750e6
      let hi_fail = f_ceiling
      let f_next = (hi_pass + hi_fail)/2
    end
  end
  let f = f_next
end

* Power and ck-to-out delay at 1.0 GHz, divide by 5
alterparam tck = 1e-9
alterparam modsel = 1
reset
tran 20p 68n 0 20p
wrdata fallback_power.txt v(ck) v(out) v(en) v(vdd) i(vdut)
.endc

.end
