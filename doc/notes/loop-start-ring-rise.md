# Transistor run started on a ring that had not settled

## Seen

At slow the transistor run (`build/coord/loop-slow`, schematic, 2026-12-23 03:42) and the model started from its state parted by 61.9 % of the starting phase error. Read cycle by cycle from the run's ck edges, the ring ran 1.07 MHz above the 1 GHz that the model was scaled to at the loaded fine code 107 in the first cycle, and 1.4 MHz above it ten cycles later at the same code. The phase probe, which set the model's scale, had read 1000.17 MHz at fine 107 from the eight ring periods before its first divider edge.

With that mended (first fix below), the runs of 06:03 to 06:41 (loopA, a copy of the tree at beb3973 with changes never committed, schematic) read 3.6 % at slow, 15.0 % at typical and 45.3 % at fast. A straight line through the run's cycle frequencies against fine code and time showed the typical ring slowing by 23 kHz a reference cycle (2.5 kHz at slow), which the model's ring does not do. At fast the run then stood 3 to 4 TDC steps late for eight cycles while the model went on to zero.

## Cause

The ring comes up to speed over its first 60 ns after enable. With the bias on and the ring enabled from rest at band 7, fine 64, its frequency in 16 ns windows was 1014.88, 1015.82, 1016.56, 1016.92, 1017.09 and 1017.14 MHz, settling at 1017.17 MHz, a rise of 0.23 % with a time constant of about 20 ns. At band 63, where every band switch is on, the same deck read 297.30 to 297.34 MHz throughout. The rise therefore comes from the plates of the band bits that are off, which their 130 kOhm pull-ups recharge after the ring starts pumping them (the 139 fF plate of bit 5 gives 18 ns). Both decks are in `build/work/coord/rise` (schematic, slow). The init run took its snapshot 19 ns after the ring's enable, so the probe saw the ring 1.3 MHz slow, and the run then sped up by the rest under the model. A ring 1.3 MHz fast moves the divider edge 21 ps a reference cycle, and in the first five cycles the run's edge moved 15 to 20 ps a cycle faster than the model's.

The second cause was the init run's start. It held the bias enabled at its operating point and started the ring alone, which the sequencer never does. The bias then recovers from the ring's load behind its 400 kHz filter with no bypass, since the one-shot only fires on the bias enable. Two 800 ns init decks at typical (`build/work/coord/biasinit`, schematic) show it. Started that way the ring fell from 1004.78 MHz at 48 ns to 1004.00 MHz at 720 ns, 780 ppm. With the bias and the ring enabled together, as the sequencer does, it reached 1003.57 MHz at 240 ns and then stayed within 60 kHz to 720 ns.

In the product neither matters: the rise is over long before band search, which starts after the bias settle of 32 reference cycles, and the bias is only ever enabled with the ring.

## Fix

The init run enables the bias and the ring together at 1 ns and takes its snapshot at 280 ns. It leaves out the prescalers, counters and TDC, which the counters held in reset make useless there and which made it five times dearer, and it reads the ring at two fine codes 32 apart, at the loop deck's own 40 ps step, for the code that holds 1 GHz and the fine step. The model's ring is scaled to the run's own frequency at the loaded codes, read from its ck edges before the first update, and the divider's delays are read from the run's waveforms.

With both mended, the transistor runs of 07:57 (loopD, the bench as committed in 3d9a3db, schematic, `runs/loop-cpu.md`) and the model started from their states part by 2.5 % at slow, 9.0 % at typical and 3.1 % at fast, against 20 % allowed. The same bench fits the TDC's step from 13 delays over +-0.3 ns to save CPU. At typical that read 22.85 ps against 21.83 ps from 17 delays over +-0.56 ns (loopC), and the model comparison rose from 4.4 % there to 9.0 %. Part of that rise may come from the shorter fit, which reads only the middle of the TDC's line, and part from the other changes between those runs (snapshot at 280 ns, load at the third divider edge). No run separated them.

Since the bias filter's corner moved to 30 kHz (`bias-filter-settling.md`), the bias needs a bypass pulse of about 1 us after its enable, and an init run that enabled it with the ring would have to run past that. The init run therefore starts with the bias on and settled at its operating point and enables the ring alone at 1 ns. Behind 26.6 pF the ring's start no longer pulls the bias: in `benches/dco_drift.sp` started that way (typical, schematic, 2026-12-25, `runs/ring-drift.md`) `vbn` and `vbp` stayed within 0.1 mV, and the ring was within 0.45 fine steps of the frequency it settles to after a joint enable from 50 ns to 0.5 us, rising by 35 kHz from 280 to 520 ns. At typical the loop bench's init run with this start left `vbn` and `vbp` at their settled levels at the snapshot and its probe read the ring at 1000.02 MHz (`runs/loop-cpu.md`). The whole bench has not been run with it yet.
