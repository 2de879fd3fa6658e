# CI budget

CI has 60 minutes on a machine of two cores. The tests run one after another on one core, and so does each ngspice run, while signoff runs as many simulations side by side as the machine has cores. We measured each step of `make ci` alone with `/usr/bin/time`, one after another in a clean clone, and each deck with single `signoff sim` runs on the schematics. A clean-clone run of `.ci/run` with an empty HOME, on the commit that added the decision and kickback benches, took 25.5 minutes on a machine of eight cores, of which the tests took 16.5 minutes, signoff's spec check 6 minutes and its faults check 2.6 minutes. Another long simulation shared that machine, and the smoke suite took 13 minutes there against 6.3 minutes measured alone.

## Build and tests

| Step | Core-minutes |
|---|---|
| Leaf cells and their GDS | 0.01 |
| Sizing script and schematics, `make views` | 0.5 |
| Package tests in Magic | 0.01 |
| SAR logic tests, with the stand-in conversions | 0.25 |
| Sizing tests of the DAC, switch and comparator | 0.6 |
| Smoke decks, below | 6.3 |
| Whole sign-off run, DRC, LVS and extraction of the six leaf and check cells | 0.3 |

## Smoke decks at schematic level

| Deck | Corner | Core-minutes |
|---|---|---|
| smoke_comparator | tt, ss, ff | 0.09 each |
| smoke_bootsw | tt, ss, ff | 0.05 each |
| smoke_sar_front, four conversions of 10 us | tt | 5.8 |

smoke_sar_front takes what is left of the smoke suite after the six short runs. A transistor-level conversion of sar_front costs about 1.5 core-minutes at reltol=1e-4, and the first of the four conversions only settles the bench and is not measured. The benches of the specification rows are not written yet. Their short forms will run on the extracted netlist, which is larger, at three corners, and we time each of them at tt here when it lands.

## Benches of the rows at schematic level

signoff runs each bench that a row names at tt, ss and ff, two runs side by side on a machine of two cores. We timed each run of `signoff sim` on the schematic, with two or three runs side by side on a machine of eight cores, so a run alone may be a little faster.

| Bench | tt | ss | ff | Core-minutes, three corners |
|---|---|---|---|---|
| decision, one hold phase and three conversions | 1.3 | 2.2 | 1.7 | 5.2 |
| kickback, one hold phase and five conversions | 2.6 | 3.3 | 3.5 | 9.4 |
| tail_ratio fault, the decision bench again | | | | about 5 |

Both decks run with reltol=1e-5 and steps of at most 10 ns, which their own comments explain. A decision costs about 270 steps of about 25 ms in sar_front at that tolerance, so these benches cost far more per microsecond than the smoke decks. The noise bench's S-curve of 280 decisions did not end within 30 minutes at tt, and it stays out of signoff's runs until it is cheaper.

The extracted sar_front keeps the same transistors and adds resistors and capacitors. In a run of 2 us of the decision deck, evaluating the devices took 7.2 s of 9.5 s and the matrix 1.1 s, so we expect the extracted netlist to cost about 1.2 to 1.5 times as much, which puts these three entries near 25 to 30 core-minutes.
