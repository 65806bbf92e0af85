# fallback bench: run time

## Seen

In the clean-clone CI of e2c7e1b the `fallback` bench took 3.9 to 4.9 CPU minutes in each of its three runs at 125 C. At slow it ran 22 transients and the power run. Every transient costs about the same, about 10 s there, so the time follows the number of frequencies.

## Cause

Each run already holds only as many periods as its checks need (three warm-up and eight measured out periods after `en`, and the deck's own window of nine out rises), so the time goes into the search. It stepped down from 750 MHz to 300 MHz and the 100 MHz floor, and up from 750 MHz by 1.25 times until a failure (five to eight steps, each of two transients when it passes) before it bisected to 25 MHz.

## Fix

The search now runs 750 MHz and then the 100 MHz floor, and bisects between 750 MHz and the 6 GHz ceiling to the same 25 MHz. Only when nothing in the bisection failed does it run the ceiling itself, so a counter that passes everywhere still reports 6000 MHz as before. A failure at the floor is bisected as before. `kr_presc_static` is static logic, which has no low-frequency limit and only a speed limit at the top, so a pass holds for every frequency between it and 750 MHz. The run length, the step, the deck's check and the post script are unchanged. What is no longer run is 300 MHz and the steps of the walk up (937.5 to 2288.8 MHz at slow).

The bisection from 750 MHz to 6 GHz ends with 20.5 MHz between the last pass and the first failure, inside the 25 MHz the deck bisects to and the 30 MHz that the post script accepts. The old walk ended 14.0 to 22.3 MHz apart, depending on where its steps fell, so `f_max_mhz` can move by up to 25 MHz between the two forms with no change in the counter.

## Result

The figures come from runs that signoff reports as from the schematic: `kr_presc_static` is its schematic, the parked `kr_presc_nor` its extracted netlist and the kit cells their schematics, as in CI. Before is the CI of e2c7e1b (`build/signoff/krinor/spec/fallback/slow_temp_125` of that clone), after is `build/work/fallback-short-slow125`.

| Figure | slow, 125 C, before | slow, 125 C, after |
|---|---|---|
| f_max_mhz | 2088.6 | 2083.0 |
| f_min_mhz | 100.0 | 100.0 |
| f_min_at_floor | 1 | 1 |
| power_mw | 0.1095 | 0.1095 |
| delay_ps | 338.9 | 338.9 |

The old search had 2088.6 MHz passing and 2102.8 MHz failing, the new one 2083.0 MHz passing and 2103.5 MHz failing, so both put the top of the range between 2088.6 and 2102.8 MHz and differ only in where the last bisection step fell. Slow at 125 C holds the `fallback_high` row closest to its 1100 MHz limit.

## Runs

The before and after runs were made one after the other on the same machine, each on one thread beside four to six other simulations, so both sit above what the CI machine gives. The old deck ran from a scratch configuration (`build/work/oldcfg`) that differs from `signoff/krinor.toml` only in the deck path. CPU is user plus system time of the whole command.

| Command | Run folder | Deck | CPU | Transients |
|---|---|---|---|---|
| `signoff sim build/work/oldcfg/krinor.toml fallback --corner slow --samples 0 -j 1` | `build/work/fallback-old-slow125` | before (e2c7e1b) | 382 s | 22 and the power run |
| `signoff sim signoff/krinor.toml fallback --corner slow --samples 0 -j 1` | `build/work/fallback-short-slow125` | after | 256 s | 14 and the power run |

In the CI of e2c7e1b the bench took 3.9 CPU minutes at slow, 4.4 at typical and 4.9 at fast, with 22, 25 and 30 transients besides the power run. The new search needs about 14, 15 and 17 at the same tops, so the bench should take about 2.5, 2.7 and 2.9 minutes there. Typical and fast were not run with the new deck.
