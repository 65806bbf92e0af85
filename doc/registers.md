# kr_ctrl registers

The register port of `kr_ctrl` is synchronous to `ref_clk`. A write (`wr_en` high with `addr` and `wdata`) takes effect at the rising edge that samples it. `rdata` is registered, so it shows the register at `addr` one cycle after `addr` was applied. Reserved bits read as 0 and are ignored on write.

## Map

| Addr | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | R/W | 0x00 | bit 0 EN, bit 1 NOR_ALLOW, bit 2 PRESET, bits 6:4 READ_SEL |
| 1 | DIV | R/W | 0x20 | bits 5:3 M, bits 2:0 S (reset M = 4, S = 0, N = 16) |
| 2 | BAND | R/W | 0x20 | bits 5:0 preset band |
| 3 | FINE | R/W | 0x40 | bits 6:0 preset fine code, also the starting integral |
| 4 | TIMING | R/W | 0xDB | bits 2:0 LOCK_CODE, bits 5:3 WINDOW_CODE, bits 7:6 SETTLE_CODE |
| 5 | NORWIN | R/W | 0x40 | bits 2:0 lowest N − 12, bits 6:4 highest N − 12 (reset 12 and 16) |
| 6 | STATUS | R, W1C | 0x00 | see below |
| 7 | CODE | R | | code chosen by CTRL.READ_SEL |

## Fields

| Field | Meaning |
|---|---|
| EN | Starts the sequencer. Clearing it unwinds NOR mode, releases the ring and then stops the DCO and bias. |
| NOR_ALLOW | The NOR check may run, and NOR mode may stay, only while this bit is set. |
| PRESET | Start from BAND, FINE and an integral of FINE, and use the short bias settle from SETTLE_CODE. Band search is not built yet, so the sequencer starts from the preset codes whether or not this bit is set, with a settle of 64 cycles when it is clear. |
| M, S | Divider ratio N = 4M + S. Only (3,0), (3,1), (3,2), (3,3) and (4,0) are taken. |
| BAND, FINE | Loaded into `band`, `fine` and the integral while the loop is open. A write while the loop runs is used at the next start. |
| LOCK_CODE | Lock qualification count, 2^(LOCK_CODE+2) cycles (4 to 512, reset 32). |
| WINDOW_CODE | NOR check window, 2^(WINDOW_CODE+3) cycles (8 to 1024, reset 64). |
| SETTLE_CODE | Bias settle in preset mode, 2^(SETTLE_CODE+3) cycles (8 to 64, reset 64). |
| READ_SEL | Selects the CODE readback. |

A testbench that wants a quick start writes TIMING = 0x1B (settle 8, window 64, lock count 32) or 0x00 (settle 8, window 8, lock count 4).

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | LOCK | Lock detector output, the same as the `lock` port |
| 1 | REF_LOST | Reference loss. Always 0, because the detector is not built yet. |
| 2 | NOR_ACTIVE | `sel_nor` is high |
| 3 | CAL_FAIL | Calibration failed. Always 0, because band search and gain trim are not built yet. |
| 4 | REFUSED | Sticky. Set by a DIV write outside the five pairs or by any write to CODE. Cleared by writing 1 to this bit. |
| 5 | NOR_FAIL | Sticky. Set when the NOR check fails. Cleared by writing 1 to this bit, which lets the check run again, or by a restart through EN. |
| 6 | RING | `sel_ring` is high and the mux has acknowledged it |

Writes of 0 to STATUS bits change nothing, and writes to bits 0 to 3 and 6 are ignored.

| READ_SEL | CODE reads |
|---|---|
| 0 | `band` |
| 1 | `fine` |
| 2 | integral bits 16:9, the integral in half fine steps |
| 3 | integral bits 8:1, its fraction |
| 4 | loop gain in Q2.6 (0x40 = 1.0). It reads 0x40 until the gain trim is built. |
| 5 | sequencer state (below) |
| 6, 7 | 0 |

The integral is 17 bits wide, seven integer bits and ten fraction bits of a fine step. For example a reading of 0x80 at READ_SEL = 2 is an integral of 64.0.

## Refused writes

DIV takes exactly the five legal pairs. Every other value of bits 5:0 (59 of the 64 pairs of M and S) leaves DIV, `m` and `s` untouched and sets REFUSED. A write to CODE is refused in the same way. Bits 7:6 of a DIV write are ignored and do not make it refused. A legal DIV write while the loop runs reaches `m` and `s` at the next rising edge, and the counters take it at their next terminal count. The one exception is a new N outside the NOR window while the NOR prescaler runs: `m` and `s` then keep their old value until the sequencer has left NOR mode and `run_nor` has fallen, so the NOR prescaler never divides outside its window.

## Sequencer states

| Code | State | Outputs high |
|---|---|---|
| 0 | IDLE | `div_rst` |
| 1 | BIAS | `bias_en`, `div_rst` |
| 2 | START | `bias_en`, `dco_en`, `div_rst` for four cycles |
| 3 | ACQUIRE | `bias_en`, `dco_en`, loop closed with the acquisition set |
| 4 | RING | as ACQUIRE with the tracking set, and `sel_ring` |
| 5 | FALLBACK | as RING, static prescaler |
| 6 | NOR_CHECK | as RING, and `run_nor` |
| 7 | NOR_MODE | as NOR_CHECK, and `sel_nor` |
| 8 | NOR_LEAVE | as NOR_CHECK, four cycles |
| 9 | STOP | `bias_en`, and `dco_en` with the loop still closed if it had been closed, until `ring_ack` has been low for four cycles |

The NOR check starts from FALLBACK when NOR_ALLOW is set, N lies inside NORWIN and NOR_FAIL is clear. Its window opens when the synchronised `nor_ok` is first seen high, which must happen within 16 cycles of `run_nor`, and `nor_ok` must then stay high for the whole window. In NOR mode `nor_ok` is no longer watched, because the static counter stops. Clearing NOR_ALLOW, moving N or NORWIN so that N falls outside the window, or clearing EN takes the sequencer through NOR_LEAVE, which drops `sel_nor` and holds `run_nor` for four more cycles so that the counters go back to the static prescaler at a terminal count first.
