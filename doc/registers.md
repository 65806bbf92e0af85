# kr_ctrl registers and sequencer

The register port of `kr_ctrl` is synchronous to `ref_clk`. A write (`wr_en` high with `addr` and `wdata`) takes effect at the rising edge that samples it. `rdata` is registered, so it shows the register at `addr` one cycle after `addr` was applied. Reserved bits read as 0 and are ignored on write.

## Map

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | R/W | 0x00 | bit 0 EN, bit 1 NOR_ALLOW, bit 2 PRESET, bits 6:4 READ_SEL |
| 1 | DIV | R/W | 0x20 | bits 5:3 M, bits 2:0 S (reset M = 4, S = 0, N = 16) |
| 2 | BAND | R/W | 0x20 | bits 5:0 preset band |
| 3 | FINE | R/W | 0x40 | bits 6:0 preset fine code, also the starting integral |
| 4 | TIMING | R/W | 0xE3 | bits 2:0 LOCK_CODE, bits 5:3 WINDOW_CODE, bits 7:6 SETTLE_CODE |
| 5 | NORWIN | R/W | 0x40 | bits 2:0 lowest N − 12, bits 6:4 highest N − 12 (reset 12 and 16) |
| 6 | STATUS | R, W1C | 0x00 | see below |
| 7 | CODE | R | | code chosen by CTRL.READ_SEL |

## Fields

| Field | Meaning |
|---|---|
| EN | Starts the sequencer. After power-up it must not be written until 0.3 ms after `vdd_bias` has reached its level, so that the ring's regulator has settled (datasheet, Start-up and reset). Clearing it unwinds NOR mode, releases the ring and then stops the DCO and bias. |
| NOR_ALLOW | The NOR check may run, and NOR mode may stay, only while this bit is set. |
| PRESET | Start from BAND, FINE and an integral of FINE with the bias settle from SETTLE_CODE, and skip band search. The gain trim still runs, because the tracking set needs the measured loop gain. |
| M, S | Divider ratio N = 4M + S. Only (3,0), (3,1), (3,2), (3,3) and (4,0) are taken. |
| BAND, FINE | Loaded into `band`, `fine` and the integral while the loop is open, and again at each restart in PRESET mode. |
| LOCK_CODE | Lock qualification count, 2^(LOCK_CODE+2) cycles (4 to 512, reset 32). |
| WINDOW_CODE | NOR check window, 2^(WINDOW_CODE+2) cycles (4 to 512, reset 64). |
| SETTLE_CODE | Bias settle in PRESET mode, 2^(SETTLE_CODE+3) cycles (8 to 64, reset 64). Without PRESET the bias settle is 96 cycles. Only 64 cycles covers the bias's own settling (below), so a shorter settle starts acquisition with the ring still several fine steps slow. With 8 to 32 cycles the ring regulator's reference also switches over to its filter during acquisition, 0.55 to 0.75 us after EN, and `vdd_ring`, still 0.4 to 0.8 mV low then, steps to its level (`doc/notes/ldo-reference-kick.md`, schematic scratch runs outside CI). |
| READ_SEL | Selects the CODE readback. |

A testbench that wants a quick start writes TIMING = 0x1B (settle 8, window 32, lock count 32) or 0x00 (settle 8, window 4, lock count 4).

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | LOCK | Lock detector output, the same as the `lock` port |
| 1 | REF_LOST | Sticky. Set when the reference-loss detector fired. Cleared by writing 1 to this bit. |
| 2 | NOR_ACTIVE | `sel_nor` is high |
| 3 | CAL_FAIL | The sequencer holds in FAIL because calibration could not succeed (see Calibration failure). It stays set until EN is cleared or a new legal DIV pair is written. |
| 4 | REFUSED | Sticky. Set by a DIV write outside the five pairs or by any write to CODE. Cleared by writing 1 to this bit. |
| 5 | NOR_FAIL | Sticky. Set when the NOR check fails. Cleared by writing 1 to this bit, which lets the check run again, or by a restart through EN. |
| 6 | RING | `sel_ring` is high and the mux has acknowledged it |

Writes of 0 to STATUS bits change nothing, and writes to bits 0, 2, 3 and 6 are ignored.

| READ_SEL | CODE reads |
|---|---|
| 0 | `band` |
| 1 | `fine` |
| 2 | integral bits 16:9, the integral in half fine steps |
| 3 | integral bits 8:1, its fraction |
| 4 | loop gain measured by the trim, Q2.6 (0x40 = 1.0, the value before a trim) |
| 5 | sequencer state (below) |
| 6 | band step in whole fine codes, as band search measured it (80 before the first search) |
| 7 | 0 |

The integral is 17 bits wide, seven integer bits and ten fraction bits of a fine step. For example a reading of 0x80 at READ_SEL = 2 is an integral of 64.0.

## Refused writes

DIV takes exactly the five legal pairs. Every other value of bits 5:0 (59 of the 64 pairs of M and S) leaves DIV, `m` and `s` untouched and sets REFUSED. A write to CODE is refused in the same way. Bits 7:6 of a DIV write are ignored and do not make it refused. A legal write of the pair already held changes nothing. A legal write of a new pair while EN is set restarts the loop (see below). `m` and `s` follow DIV whenever `run_nor` is low, so the NOR prescaler never divides at an N it was not checked for.

## Sequence

After EN the sequencer settles the bias, searches the band, acquires, trims the gain and qualifies lock, and only then moves the output to the ring. With NOR_ALLOW set and N inside NORWIN it then checks the NOR prescaler against the static one and selects it.

| Code | State | What happens |
|---|---|---|
| 0 | IDLE | Everything off, `div_rst` high |
| 1 | BIAS | `bias_en`; 96 cycles, or SETTLE_CODE in PRESET mode |
| 2 | SEARCH | Band search on `ps` (below), DCO running, counters released after 4 cycles |
| 3 | START | Counters reset for 4 cycles and released on a reference edge, band and integral loaded from the search or the preset; the loop closes after 6 cycles |
| 4 | ACQUIRE | Loop closed with the acquisition set until 16 consecutive cycles within ±3 TDC steps, then until the integral is steady and the error within ±1 step |
| 5 | TRIM | Gain trim, 74 cycles. A failed reading goes back to ACQUIRE for another, and the third fails calibration |
| 6 | QUALIFY | Tracking set scaled by the trim; lock qualification |
| 7 | RING | `sel_ring` high, waiting for the mux's acknowledge |
| 8 | FALLBACK | Locked on the ring with the static prescaler |
| 9 | NOR_CHECK | `run_nor` high, both prescalers compared |
| 10 | NOR_MODE | `sel_nor` high |
| 11 | NOR_LEAVE | `sel_nor` low, `run_nor` held for 4 cycles so the counters go back to the static prescaler at a terminal count |
| 12 | BYPASS | `sel_ring` low, waiting until the acknowledge has been low for 4 cycles, then a restart |
| 13 | RECOVER | Reference returned after a loss: the counters stop the NOR prescaler and the reference-loss flag is cleared |
| 14 | FAIL | Calibration failed: DCO off, output on bypass, counters in reset, CAL_FAIL set, until EN is cleared or a new DIV pair is written |
| 15 | STOP | Disable: `sel_ring` low, DCO kept running until the acknowledge has been low for 4 cycles |

The bias outputs pass a low-pass filter (200 kOhm and 26.6 pF, a 30 kHz corner), which is bypassed while `bias_en` is low and for 0.95 to 1.25 us after it rises. In the schematic drift runs of `runs/ring-drift.md` the ring is within one fine step of its settled frequency 772 ns after enable at worst, so BIAS lasts 96 cycles (1.54 us), about twice that, and ends after the bypass has opened at every corner. After it the ring still drifts by up to about 130 ppm/us, so band search lets it run for 16 cycles before its first count.

### Cold start time

The sequencer's states mark the phases of a cold start. The `model` bench records every state change of the model run and prints the time of each phase from the enable write as `lock_phase_PHASE_nN_us`, for N = 12 and 16 in NOR mode: bias (IDLE, BIAS and the band search's 16-cycle run-in), search (SEARCH after the run-in), acquisition (START and ACQUIRE), trim, qualify, handover (RING, FALLBACK and NOR_CHECK, up to NOR_MODE) and retry (BYPASS, only in a restart). The lock flag rises one cycle before QUALIFY ends. Band search takes most of the time, because its counts run over fixed numbers of reference cycles. `doc/datasheet.md` gives the times at every corner.

### Band search

A 12-bit Gray counter clocked by `ps` is read in the reference domain through a two-flop synchroniser. With the counters running, `ps` carries M pulses a divider period, so at the target frequency a window of 64 reference cycles reads 64M. The search is binary on `band` with `fine` at 64: trials at 32, then ±16, ±8, ±4 counted over 64 cycles, then ±2 and ±1 counted over 128 cycles. A count at or above the target means the band is fast, and the next trial takes a higher band (more capacitance).

The search then keeps the highest fast band and the lowest slow band, which bracket the target. Whichever of the two was counted over 64 cycles only is counted again over 128, and the nearer of the two counts wins. For example with band 8 5.6 MHz below the target and band 7 40 MHz above, the trials are 32, 16, 8, 4, 6, 7, band 8 is recounted, and band 8 is kept. If every trial is slow, band 0 is counted too. If no pair brackets the target, calibration fails.

One more count of the chosen band, at fine 127 if it is fast or fine 0 if it is slow, gives the fine step in counts. The integral preset is the fine code at which the target falls on that line, and the band step in fine codes is the difference of the two bracketing counts divided by the same step. A fine step under 4 counts fails calibration. Each count waits 4 cycles after the codes change. In the `logic` bench (model, the three parameter sets of `tests/cases/logic/`, `signoff sim signoff/krinor.toml logic --out build/work/logic/after`, 2026-12-24, outside CI) the lock flag rose 15.4 to 18.8 us after EN from a cold start, bias settle, band search and trim included.

### Loop filter

The filter runs on the rising edge of `ref_clk` with the error captured on the falling edge before it. The integral holds the fine code with ten fraction bits and moves by −ρ·e each cycle, and the fine code is the integral less α·e. A positive error means the divider edge is late, so the code goes down and the ring speeds up. Two coefficient sets are used:

| Set | α | ρ | States | Loop gain K·α | Bandwidth, peaking (z-domain, N = 16) |
|---|---|---|---|---|---|
| Acquisition | 768/1024 | 32/1024 | ACQUIRE, the trim's 11 division cycles, 64 cycles after a band step | 0.19 at the design gain, untrimmed | 3.47 MHz, 1.39 dB |
| Tracking | 600/1024 | 12/1024 | QUALIFY and every locked state | 0.15 after the trim | 2.27 MHz, 0.86 dB |

The trim divides both tracking coefficients by the measured gain and rounds them to whole 1/1024 steps, so the tracking loop has the same K·α at every corner and N. Over a trim error of ±10 % the tracking set gives 1.99 to 2.57 MHz and at most 0.93 dB of peaking (`tests/test_filter_design.py`). The bandwidth and peaking that the `model` bench measures at every corner, N and mode are in `doc/datasheet.md`.

In tracking the fine code is dithered. The filter adds the fraction that the previous cycle dropped to the output and truncates, so the code averages exactly to the unrounded output and its error moves to high offsets, where the ring's own integration takes most of it out. With plain rounding the phase walks through a TDC step and back in a limit cycle of 5 to 8.5 ps rms at N = 16 in the cycle-level run with no device noise (`doc/notes/loop-tracking-set.md`). The carried fraction restarts at one half whenever the filter leaves tracking, loads or holds.

### Gain trim

The trim measures the loop gain K, the TDC steps that one fine code moves the divider edge in a reference cycle, against its design value of 0.256. It starts once acquisition has settled, the error reads within ±1 step and the integral is steady, which means it moved less than an eighth of a code over the last 16 cycles. The proportional path holds the phase in the lock window well before the integral has settled, and a frozen integral a code or two off would walk the phase out of the TDC's range during the trim.

The integral is then frozen, and the fine code is held 2 codes above it for 15 cycles, 2 codes below it for 30 and above it again for 15, so the phase swings by 30·K steps each way and comes back. The first leg goes the way the errors have leaned over the last 16 cycles or so, because that is the way the phase drifts once the integral is frozen. The fraction of the integral is carried from cycle to cycle, so the held code averages to the integral and leaves no half-code frequency error. All 61 TDC readings of the triangle go into a least-squares slope against its known shape, with a constant phase and a constant frequency error as the other unknowns. The phase moves a non-integer number of steps a cycle, so the rounding of the readings averages out. At the design gain the slope is 2134, and it is accepted from 1067 to 3735, a gain of 0.50 to 1.75. That holds the untrimmed 0.64 to 1.40 over corners and N with about a quarter of margin each way, and the acquisition set keeps a phase margin of at least 53 degrees over it. At 1.40 the swing is 10.8 steps and at 1.75 it is 13.4, inside the TDC's ±16.

The 11 cycles after the triangle divide the slope into the design value, one quotient bit a cycle, while the acquisition set holds the phase. The gain goes to CODE at READ_SEL = 4, and the tracking α and ρ are divided by it. A slope outside the range, or a reading at either end of the TDC, fails the reading, and the sequencer goes back to ACQUIRE for another. A trim still running after 96 cycles counts as a failed reading too. The third failed reading of an attempt fails calibration. The lock flag stays low through the trim.

In the `logic` bench's `trim_spread` cases (model, `signoff sim signoff/krinor.toml logic --out build/work/logic/after`, 2026-12-24, outside CI) the trim read the gain within 2.5% of the parameter set's own at every start, at the slow and fast sets, N = 12 and 16, and within 1.9% with the fine step 10% shorter, always on the first reading (`doc/notes/logic-trim-resolution.md`).

### Lock detector

The lock flag rises after LOCK_CODE consecutive cycles with |e| ≤ 3 steps, and only in QUALIFY and the states after it. It falls after 4 consecutive cycles with |e| > 10. An error between the two limits restarts both counts and leaves the flag alone, so a phase step of 8 steps does not drop lock.

### Band step in lock

In ACQUIRE and every locked state, an integral that stays within 8 codes of a rail for 32 cycles steps the band by one. The integral and the fine code move by the measured band step in the same update (down a band step when the band goes up). Because that step is measured only to about a tenth, the filter runs the acquisition set for 64 cycles after a band step before it returns to the trimmed tracking set (`doc/notes/logic-band-step-error.md`). In PRESET mode, where no search has run, the band step is 80 codes until a search measures it.

### Losing lock, a new N and the reference

| Event | Response |
|---|---|
| Lock lost in NOR mode | NOR_LEAVE, then FALLBACK with the loop still closed; the NOR check runs again once lock returns |
| Lock low for 64 cycles after first lock | NOR_LEAVE if needed, BYPASS, then band search (or START from the preset codes in PRESET mode) and a new trim |
| New legal DIV pair while EN is set | As above, from any state |
| Acquisition or qualification not done within 1024 cycles | BYPASS and restart, or FAIL after the third such attempt (see Calibration failure) |
| NOR check window ends on a cycle that loses lock | No switch; back to FALLBACK |

The reference-loss detector runs on the falling edge of `div`. A two-bit Gray count of reference edges is sampled there through two flip-flops, and while the loop is locked a divider period without a reference edge sets the lost flag. The flag reaches the reference domain asynchronously, because `ref_clk` may have stopped, and from there it drops `lock` at once, freezes `fine` and restores the integral saved four cycles before the loss. The `model` bench measures the flag drop at every corner, N and mode (`doc/datasheet.md`). When the reference returns, the reference domain clears the flag after four cycles, the sequencer goes through RECOVER and START (counters restarted on a reference edge) and reacquires from the held integral, without band search and without a new trim. The output stays on the ring throughout, and REF_LOST is set.

### Calibration failure

Calibration fails, and the sequencer goes to FAIL with CAL_FAIL set, in four cases:

| Cause | Where it is decided |
|---|---|
| No pair of search trials brackets the target (every band fast, or every band slow) | End of band search |
| The fine step of the chosen band is under 4 counts | End of band search |
| Three trim readings of one attempt outside 0.50 to 1.75, or at either end of the TDC | End of the third trim |
| The third acquisition in a row ends without lock | BYPASS after the third time-out |

The last case covers a ring whose bands are gapped, so that the target falls between two bands and no fine code reaches it. Band search then brackets the target, acquisition rails the fine code and the band steps back and forth without lock until the 1024-cycle limit. The sequencer counts these attempts, and the third one goes from BYPASS to FAIL instead of back to band search, so the ring has already been released from the spine when the DCO stops. The count is cleared in IDLE, by a new legal DIV pair and while the lock flag is high. A loop that loses lock in operation and searches again after 64 cycles is therefore never flagged, however often it happens, because each of those restarts follows a lock. In PRESET mode the same count applies to the restarts from the preset codes.

In FAIL the DCO is off, `div_rst` is high, the output stays on bypass, the lock flag is low and `bias_en` stays high. CAL_FAIL reads 1 in STATUS, and writing 1 to it does nothing. Clearing EN goes through STOP to IDLE and clears it, and a new legal DIV pair while EN is set goes to BYPASS and starts a fresh calibration with the count at zero.

In the `logic` bench (model, `signoff sim signoff/krinor.toml logic --out build/work/logic/after`, 2026-12-24, outside CI), case `cal_fail_gap` scales every band's fine range to 0.4 about fine 64 and puts 1.0 GHz halfway across the gap between two bands. CAL_FAIL rose 5377 reference cycles after EN at the typical set (gap 7.0 ps) and 5776 at the slow and fast sets (gaps 19.4 and 0.08 ps), after three searches, with no lock flag and no trim, because the integral never steadies while the band steps back and forth. The bench allows 6400 cycles. Case `cal_fail_gain` puts the target on a band's fine 64 with the loop gain at 0.40, and all three trim readings failed at every set (slopes 841 to 863). Case `cal_retry_clear` fails two attempts, locks, loses lock and fails two more, then writes DIV, and CAL_FAIL never rises.
