# CI budget

CI has 60 minutes on a machine of two cores. The tests run one after another on one core, and so does each ngspice run, while signoff runs as many simulations side by side as the machine has cores. We measured each step of `make ci` alone with `/usr/bin/time`, one after another in a clean clone, and each deck with single `signoff sim` runs on the schematics. A clean-clone run of `.ci/run` with an empty HOME, on the commit that added the decision and kickback benches, took 25.5 minutes on a machine of eight cores, of which the tests took 16.5 minutes, signoff's spec check 6 minutes and its faults check 2.6 minutes. Another long simulation shared that machine, and the smoke suite took 13 minutes there against 6.3 minutes measured alone.

With the noise bench in signoff's runs, we ran `.ci/run` in a clean clone with an empty HOME under `taskset -c 0,1`, which gives it two cores of the eight, on the commit that brought the stand-in fix after the noise bench. It took 52 minutes (`make ci took 3119 s`). The tests took 16.5 minutes, signoff's spec check 32 minutes and its faults check 3.7 minutes. That leaves 8 minutes of the hour, so a new bench at three corners needs time found elsewhere first.

On the commit that brings in the comparator's cross pull-downs and its pair of two fingers, the same run under `taskset -c 6,7` took 51.0 minutes (`make ci took 3061 s`), while other simulations kept the other six cores busy. The build, the tests and the layout check took 13.5 minutes together, signoff's spec check 32.7 minutes with the DRC, LVS and PEX of the eleven cells running beside it for their first 9 minutes, and its faults check 4.8 minutes.

With the switch laid out, the thd bench and the quarter_cb fault in, on the commit that adds the offset study, the same run under `taskset -c 6,7` took 30.5 minutes (`make ci took 1829 s`). signoff's spec check took 13.2 minutes with the DRC, LVS and PEX of the twelve cells beside it for their first 5 minutes, and its faults check 6.9 minutes. The tests printed 1336 passed, 0 failed and 7 listed misses.

On the commit that rebuilds the comparator's benches for their cost, the same run under `taskset -c 6,7` took 19.0 minutes (`make ci took 1140 s`), while helpers' runs kept four to six of the other cores busy. signoff's spec check took 7.8 minutes, against 32.7 minutes on the commit before, and its faults check 2.3 minutes. The tests printed 1113 passed, 0 failed and 7 listed misses.

On the commit that lays out the DAC with its switch bank, the same run under `taskset -c 6,7` took 44.6 minutes (`make ci took 2675 s`). The tests took 13.5 minutes, signoff's spec check 29.6 minutes with the DRC, LVS and PEX of the eleven cells running beside it for their first 9 minutes, and its faults check 4.3 minutes. Another signoff run shared the machine for the first 20 minutes. On the commit before it, 41a6ebc, the run took 36.1 minutes (`make ci took 2166 s`).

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
| Comparator layout, `make build/gds/comparator.gds` | 0.04 |
| Ring check of the comparator, `make layout` | 0.01 |
| Package tests of fie::pair, fie::mirror and fie::ring, and the ring check's tests | about 0.5 |
| Comparator build tests, `tests/magic/comparator.tcl`, thirteen builds | 0.04 |
| Linearity tests, `tests/tcl/linearity.tcl` | 0.06 |
| DAC layout, `make build/gds/cdac.gds`, the array, the switch bank and cdac in one Magic run with the leaf cells built already | 0.6 |
| Shield check of the DAC array, `checks/layout` with blocks/cdac.tags | 0.004 |
| Extraction of the DAC array, `signoff extract signoff/sar_front.toml cdac_array` | 0.03 |
| Extracted weights, `tclsh benches/weights.tcl build/extracted/cdac_array.spice cdac_array` | 0.002 |
| Package tests of fie::shield and fie::caparray in Magic, and the shield check's tests, below | 0.13 |
| Weights tests, `tests/tcl/weights.tcl` | 0.004 |
| Tests of the extracted linearity study, `tests/tcl/linearity_extracted.tcl` | under 0.001 |
| Switch bank tests, `tests/magic/cdac_switches.tcl` | 0.19 |
| DRC, LVS and PEX of cdac in signoff, alone on two cores | 0.35 |
| Switch layout, `make build/gds/bootsw.gds` with the leaf cells built already | 0.013 |
| Ring check of the switch, `checks/layout` with blocks/bootsw.tags | 0.002 |
| Switch build tests, `tests/magic/bootsw.tcl`, four builds and fourteen refusals | 0.04 |
| Strays tests, `tests/tcl/strays.tcl` | 0.001 |
| Extraction of the switch, `signoff extract signoff/sar_front.toml bootsw` | 0.015 |
| DRC, LVS and PEX of bootsw in signoff, alone on two cores | 0.11 |

We timed the DAC's steps one after another with `/usr/bin/time`. `make build/gds/cdac_array.gds` took 16.9 s for the array alone on three cores of the eight, and 36 s once the same run drew the switch bank and cdac too, on two cores. The shield suites took 2.35 s for tests/magic/shield.tcl and 1.15 s for tests/magic/caparray.tcl, each in Magic as tests/run starts it, and 4.07 s for tests/layout/layout_shield.py. With only cdac laid out, signoff's DRC took 16 s, LVS 3 s and PEX 2 s on two cores.

We timed the switch's steps the same way under `taskset -c 0,1`. `make build/gds/bootsw.gds` took 0.80 s and tests/magic/bootsw.tcl 2.5 s in Magic as tests/run starts it. With only bootsw listed in a copy of the configuration, `signoff run --only drc,lvs,pex -j 2` took 6.8 s, 6 s of it DRC.

## Smoke decks at schematic level

| Deck | Corner | Core-minutes |
|---|---|---|
| smoke_comparator | tt, ss, ff | 0.09 each |
| smoke_bootsw | tt, ss, ff | 0.05 each |
| smoke_sar_front, four conversions of 10 us | tt | 5.8 |

smoke_sar_front takes what is left of the smoke suite after the six short runs. A transistor-level conversion of sar_front costs about 1.5 core-minutes at reltol=1e-4, and the first of the four conversions only settles the bench and is not measured. The benches of the specification rows are not written yet. Their short forms will run on the extracted netlist, which is larger, at three corners, and we time each of them at tt here when it lands.

## Benches of the rows at schematic level

signoff runs each bench that a row names at tt, ss and ff, two runs side by side on a machine of two cores. We timed the comparator's benches with `/usr/bin/time taskset -c 3,4 signoff sim signoff/sar_front.toml BENCH --schematic -j 2`, which gives each bench two cores of the eight, one bench after another, on the commit that rebuilds them for their cost. Other simulations kept four more cores busy. A core-minute here is a minute of the two cores' wall time counted twice, which is what the bench takes from CI's hour, and the CPU time of the runs is given beside it.

| Bench | Three corners | Wall time on 2 cores, s | Core-minutes | CPU time, core-minutes |
|---|---|---|---|---|
| decision, a hold phase of 300 ns and two conversions of 1.3 us | 3 runs | 50.9 | 1.70 | 1.29 |
| kickback, a hold phase of 300 ns, two conversions of 1.3 us and two of 1.9 us, steps of at most 5 ns | 3 runs | 112.4 | 3.75 | 2.79 |
| noise, .noise, source checks and an S-curve of 204 decisions on the carved comparator | 3 runs | 94.7 | 3.16 | 2.44 |
| thd, the switch's drive, .noise, a source check and 32 conversions in two parts of 16 | 3 runs | 250.3 | 8.34 | 8.31 |

The plan gives decision and kickback 8 core-minutes on the extracted sar_front and noise 6. We take the extracted block as 1.3 times the schematic, so 6 and about 5 on the schematic, and the three benches take 5.5 and 3.2. The kickback row comes from the same command under `taskset -c 6,7` on the commit that takes its steps to 5 ns. We timed the thd bench the same way under `taskset -c 2,3` on the commit that adds it. The plan gives it 12 core-minutes, about 9 on the schematic, and it takes 8.3. Each of its corners runs the source check and the two parts of its record side by side, so the third corner, which runs alone, still keeps both cores busy.

The decision and kickback benches run with reltol=1e-5 and steps of at most 10 ns, which their own comments explain. A decision costs 170 to 270 steps in sar_front at that tolerance, so these benches cost far more per microsecond than the smoke decks. Before this change the decision bench took 5.2 core-minutes and the kickback bench 9.4, with conversions of 10 us and a dropped first one, and the noise bench 42.4 with 86 decisions in sar_front. A decision in sar_front takes about 6 s, and one on the carved comparator 0.3 s to 0.4 s.

| Bench | tt | ss | ff | Core-minutes, three corners |
|---|---|---|---|---|
| linearity, each group of both arrays stepped once | 0.15 | 0.13 | 0.18 | 0.46 |
| linearity, 40 mismatch samples at tt | | | | 6.8 |
| tail_ratio fault, the decision bench again | | | | about 1.7 |
| unit_512_both and unit_512_one_side faults, the linearity bench again | | | | about 1 |
| quarter_cb fault, the thd bench again | | | | about 8.3 |

The linearity times come from `signoff sim signoff/sar_front.toml linearity --schematic`, eight runs side by side on eight cores. A sample took 10.2 s on average and a corner 8 s to 11 s, of which ngspice's setup and device evaluation take most. Each fault runs the bench at the three corners but without the samples.

The extracted sar_front keeps the same transistors and adds resistors and capacitors. In a run of 2 us of the decision deck, evaluating the devices took 7.2 s of 9.5 s and the matrix 1.1 s, so we expect the extracted netlist to cost about 1.2 to 1.5 times as much. The noise bench reads the comparator and the plates out of whatever netlist signoff hands it, and a flat extracted sar_front holds no subcircuits to read yet. The linearity bench simulates the 2176 unit capacitors of both arrays and their switches, and extraction will add a resistor and a few capacitors for each unit's feed. We expect that to cost at most twice the schematic's time, 15 core-minutes for the three corners and the 40 samples.

## Studies outside CI

The linearity study on the extracted array runs the linearity bench again on the run folders of a schematic run, with the extracted cdac_array in place of the schematic's. The excursion case runs two conversions of sar_front at three corners. The offset study runs nine conversions of sar_front in each of 40 mismatch samples at tt, under `taskset -c 0,1,2,3` while another simulation shared one of those cores. None of them is part of `make ci`.

| Study | Runs | Wall time |
|---|---|---|
| linearity with the extracted cdac_array, tt, ss, ff and 40 samples at tt | 43, four side by side on four cores | 238.5 s |
| the schematic run it starts from, `signoff sim signoff/sar_front.toml linearity --schematic -j 4` | 43, four side by side on four cores | 184.6 s |
| excursion, `signoff sim benches/excursion.toml excursion --schematic` | 3, side by side on three cores | 255 s |
| offset, `signoff sim signoff/sar_front.toml offset --schematic --corner tt --samples 40 -j 4` | 40, four side by side on four cores | 1700 s, 84.7 core-minutes of CPU time |

Each switch of the DAC is one kit device with m set to its fingers. When the schematic repeated an instance a finger, the 512 group alone had 87 switch devices, and a linearity run took about 39 s against 17 s now.
