# kr_presc_nor: dips on outputs that stay high

## Seen

The flip-flop outputs of `kr_presc_nor` dip when they should stay high across a clock edge. In raw runs of the `nor` bench's circuit at 1 GHz with the inner nodes written out (`build/work/blocks/nor/CORNER_1000_5`, schematic, 2026-12-22), the lowest points were:

| Node | slow | typical | fast |
|---|---|---|---|
| q1 | 0.48 V | 0.52 V | 0.65 V |
| q3 | 0.49 V | 0.53 V | 0.67 V |
| qb2 | 0.70 V | 0.74 V | 0.80 V |
| q2 and `out` | within 3 mV of the rail | within 3 mV | within 3 mV |

At the slow corner the `qb2` dip grows with frequency, to 0.52 V at 2.5 GHz and 0.33 V at 2675 MHz in divide by 5, where it sets the top of the counter's range.

## Cause

This is the usual TSPC output glitch. When the clock rises, the output stage's clocked NMOS turns on while the precharged node is still high and has not yet been discharged. For that moment both NMOS of the stack conduct and pull the held-high output down, until the precharged node falls and the PMOS restores it.

The deepest `qb2` dip comes in the cycle after q2 falls. `qb2` rose on the edge before and is still short of the rail when the next edge comes, at slow 1.00 V at 2.5 GHz and 0.75 V at 2675 MHz, so the dip starts lower.

## Why it is left in

Every flip-flop output feeds a ratioed input stage. While the clock is high that stage's PMOS is off, so its node can only fall, and a dip on an input that is already high cannot make it rise. The dips on q1 and q3 therefore do no harm at any frequency.

`qb2` also drives the output inverter and the `q2` inverter, which pass the dip on. At 1 GHz `out` rises by at most 20 mV. At the slow corner it reaches 0.08 V at 2.5 GHz and 0.46 V at 2650 MHz, still correct, and 0.66 V at 2675 MHz, above mid-supply, where the load counts an extra edge and the counter fails (see `nor-design.md`). The counter needs 1.25 GHz at slow, so no change was made. If `qb2` or `out` gets a heavier load in layout, this dip is the first thing to check again.
