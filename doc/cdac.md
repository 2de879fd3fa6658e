# Capacitor DAC

Each side of sar_front has its own capacitor DAC, cell cdac. It holds the capacitors in one cell, cdac_array, which blocks/cdac.tcl draws with fie::caparray and fie::shield from the sizes table, and the switches with their decode in a second, cdac_switches, which blocks/cdac_switches.tcl draws from the finger leaves under the array. One Magic run of `make build/gds/cdac.gds` writes both build/gds/cdac_array.gds and build/gds/cdac.gds.

## The array

The array holds 1088 units of the 2.6 um MIM capacitor, 10.556 fF each at tt. They form eleven binary-weighted groups with a redundant second 64, and one terminating unit whose bottom plate stays on VCM. All top plates join on TOP, and each group's bottom plates come out on their own port.

| Port | Units | Placement |
|---|---|---|
| B10 | 512 | 16 whole columns |
| B9 | 256 | 8 whole columns |
| B8 | 128 | 4 whole columns |
| B7 | 64 | 2 whole columns |
| B6 | 64 | 2 whole columns |
| B5 | 32 | the two middle columns |
| B4 | 16 | the two middle columns |
| B3 | 8 | the two middle columns |
| B2 | 4 | the two middle columns |
| B1 | 2 | the two middle columns |
| B0 | 1 | at the centre |
| VCM | 1 | at the centre, the terminating unit |
| TOP | | every top plate |
| VSS | | the dummy ring and the shields |

The units stand in a grid of 34 columns and 32 rows. A group that fills an even number of whole columns takes them in pairs mirrored about the centre, spread from the centre outwards, so the 512, 256 and 128 groups interleave across the array. The smaller groups share the two middle columns, where each takes units in pairs mirrored through the centre, the smallest nearest it. Every group's centroid therefore lies on the centre of the array, except that the 1-unit group and the terminating unit share the mirrored pair of places nearest the centre, so each sits half a pitch off it on both axes.

A ring of 136 dummy units surrounds the grid, so every unit sees the same neighbours. The dummies have both plates on VSS, and the ring's top and bottom plates meet through a TopVia1 outside a corner, since one may not sit within 1.17 um of a MIM contact. The extracted netlist lists them as 136 cap_cmim with both plates on VSS, and the schematic has none.

The bottom plates are Metal5. Units of one group that touch in a column are bridged on Metal5 into a run, and every unit reaches into the gaps above and below it on its feed side, by a bridge or by a tongue that stops short of another group's, so that all units see nearly the same Metal5 beside them. Each run leaves through a Metal5 tab at the foot of its highest unit into the channel on the right of its column, and drops down a via stack to a Metal3 track of its group. The tracks run down the channel, turn to Metal2 past the ring and land on one Metal4 bus for each group below the array, which carries the group's port.

The top plates are TopMetal1 along each column, and the columns join on TopMetal2 across the top row, where TOP leaves the array upwards. No top-plate TopMetal1 crosses a channel. Each channel keeps a lane over its tracks that lies a TopMetal1 spacing clear of the top plates, and fie::shield fills it with a grounded TopMetal1 shield over each group's tracks. This answers finding DR5 of the Design review, where a Metal5 feed under the top-plate mesh coupled 1.6 fF to 3.2 fF to the top plate. Every channel is as wide as the busiest column needs, six tracks in the middle columns, so all units see the same surroundings. The GDS places the units at a pitch of 10.27 um across, a 3.8 um unit and a 6.47 um channel, and 4.45 um up, 1224 of them in 36 columns and 34 rows with the ring.

One array measures 365.19 um by 161.69 um, 59,048 um² or 0.059 mm², from the boundary of build/gds/cdac_array.gds read with KLayout. The two arrays of sar_front take 0.118 mm².

## The switch bank

Each group has a VREF switch, a VSS switch and a transmission gate to VCM, with a decode that turns EN and UP into the three gate signals. doc/sizing.md explains their sizes. The bank lies 1 um under the array, one column section a group with the smallest group on the left, so that each group's switches sit under its own bottom-plate bus. Six rows run across all sections. Nearest the array stand the VREF switches in an n-well of their own on VREF, then the VSS switches, the NMOS of the decode and the VCM gates, the GREF pull-down with its 20 um always-on device, the GSS pull-up with its own, and last the PMOS of the decode and the VCM gates in the VDD well. Each row stands on its own tap strip.

A group's nets meet on Metal4 spines at the left of its section, and each B spine rises on Metal5 to its bus. The B and VCM tracks, spines and risers are 1 um wide, and the VREF and VSS strips are strapped on Metal2 and Metal3. VREF, VDD and VSS leave at the left edge, EN0 to EN10, UP0 to UP10 and VCM at the bottom edge, and TOP on TopMetal2 at the top. tests/magic/cdac_switches.tcl checks the bank's ports and its finger count of each leaf against netlist/cdac.spice. Only LVS checks how the decode is wired.

## Sign-off

signoff/sar_front.toml names cdac and cdac_array with their layouts and netlist/cdac.spice as their schematic. In the schematic each switch is one kit device with m set to its finger count, and LVS matches it against the drawn fingers.

| Check | Command | Result | Time |
|---|---|---|---|
| Build | `make build/gds/cdac.gds` | both cells | 36 s, the leaf cells built already |
| DRC, kit's full deck without density | `signoff run signoff/sar_front.toml` | cdac and cdac_array, no violation | 16 s for cdac alone |
| LVS with pins and sizes | same | cdac 1286 devices and 27 ports match, cdac_array 1088 devices and 14 ports | 3 s for cdac alone |
| PEX | same | cdac 3726 fF and cdac_array 2629 fF of wiring | 2 s for cdac alone |
| Our own shield check | `make layout` | LAYOUT PASS, each of the twelve shields covers 100% of its feed | 0.25 s |
| Extraction for the studies | `signoff extract signoff/sar_front.toml cdac_array` | build/extracted/cdac_array.spice | 1.6 s |

The results come from `signoff run signoff/sar_front.toml -j 8`, which checked all eleven cells side by side. The times of cdac alone come from a run of the same command on a copy of the configuration with only cdac laid out, on two cores. The extraction takes capacitance only (`extract no resistance`), so the extracted cells carry no wire resistance, and the long VREF and VSS straps of the bank are not yet checked for drop.

## Extracted weights

benches/weights.tcl reads every cap_cmim and wiring capacitor of a cell and gives each group's capacitance to TOP, its MIM from the kit's tt area and perimeter terms plus its wiring to TOP. The excess is that wiring. Every unit carries some wiring of its own, which scales all groups alike and changes only the gain, so the script holds each group's offset, its excess less its units' share of the whole array's excess, against the feed budget of 0.4 fF that the sizing gives each group. On the schematic the same script gives the MIM alone.

    tclsh benches/weights.tcl build/extracted/cdac_array.spice cdac_array
    tclsh benches/weights.tcl netlist/cdac.spice cdac_array

| Group | Units | To TOP, schematic (fF) | To TOP, extracted (fF) | Excess (fF) | Offset (fF) |
|---|---|---|---|---|---|
| B10 | 512 | 5404.67 | 5594.21 | 189.540 | −0.093 |
| B9 | 256 | 2702.34 | 2797.17 | 94.838 | 0.022 |
| B8 | 128 | 1351.17 | 1398.59 | 47.419 | 0.011 |
| B7 | 64 | 675.58 | 699.29 | 23.710 | 0.005 |
| B6 | 64 | 675.58 | 699.29 | 23.710 | 0.005 |
| B5 | 32 | 337.79 | 349.65 | 11.854 | 0.002 |
| B4 | 16 | 168.90 | 174.81 | 5.912 | −0.014 |
| B3 | 8 | 84.45 | 87.40 | 2.955 | −0.008 |
| B2 | 4 | 42.22 | 43.70 | 1.477 | −0.005 |
| B1 | 2 | 21.11 | 21.89 | 0.778 | 0.038 |
| B0 | 1 | 10.56 | 10.96 | 0.408 | 0.038 |
| VCM | 1 | 10.56 | 10.93 | 0.370 | 0.000 |

Each unit carries 0.370 fF of wiring to TOP, and the worst offset is 0.093 fF in B10, within the budget. The feeds of B0 and B1 add 0.038 fF beyond their units' share, about 0.004 of a 10.56 fF unit, which is one LSB.

To see what the shields do, we built the array in a scratch copy with the patch of the shield_deleted fault, which draws it without shields, and ran the same extraction and script there. Without shields the worst offset is 0.877 fF in B10, over the budget, and the offsets of B1 to B5 lie between 0.197 fF and 0.262 fF.

## The top plate's other parasitic

Besides the groups, TOP couples 487.74 fF to VSS, which in this cell is the shields and the dummy ring, and 91.30 fF to the substrate. The weights script gives the sum as top_other, 579.04 fF.

That is larger than the sizing allows. The sizing takes the top-plate parasitic as cdac_cpar_share, 3% of Ct, which is 355.2 fF of the 11.84 pF of one side, and it meant that share to cover the switch junctions, the comparator's gates and the mesh. The array alone brings 1.63 times as much. It is 4.6% of the array's top-plate total of 12,467 fF, the 11,888 fF of the groups and the 579 fF, while the sizing puts the point where the 6.0 V input stops fitting at 9%. The shields carry most of it. Without them top_other came to 192.4 fF, 27.5 fF to VSS and 164.9 fF to the substrate, so the shields add 387 fF to hold the offsets.

The linearity bench sees the same. Its weight of the 512 group on the P side at tt falls from 0.470363 on the schematic to 0.448525 with the extracted array, a factor of 0.9536. The groups and top_other predict 5594.21 fF over 12,467 fF, 0.44872. Read the other way, the bench's weight leaves 5.2 fF on TOP beyond the array, and the schematic's weight leaves 5.5 fF, which is the comparator's gates and the sampling switch.

## Linearity with the extracted array

benches/linearity_extracted.tcl takes the run folders of a linearity run on the schematic, swaps the schematic's cdac_array in each run's cells for the extracted one, and runs the linearity bench again with each run's own header, so every corner and sample keeps its models and seed. The switches, the comparator and the bootstrapped switches stay schematic. The script runs the bench outside signoff and writes its own .spiceinit for the kit's device models. As a check of that route, on an earlier schematic run, we ran the tt folder with its schematic cells unchanged, and every figure came out the same as in signoff's run.

    signoff sim signoff/sar_front.toml linearity --schematic -j 4
    tclsh benches/linearity_extracted.tcl build/signoff/sar_front.sim.linearity/spec/linearity build/extracted/cdac_array.spice build/study/linearity_extracted 4

The schematic figures come from the first command and the extracted ones from the second, which used the first one's run folders, both with the switch sizes of the committed table.

| Corner | \|DNL\| (LSB), schematic | \|DNL\| (LSB), extracted | \|INL\| (LSB), schematic | \|INL\| (LSB), extracted | ENOB (bit), schematic | ENOB (bit), extracted |
|---|---|---|---|---|---|---|
| tt | 0.0056 | 0.0216 | 0.0077 | 0.0266 | 10.976 | 11.022 |
| ss | 0.0088 | 0.0218 | 0.0130 | 0.0254 | 10.976 | 11.011 |
| ff | 0.0085 | 0.0290 | 0.0091 | 0.0328 | 10.975 | 11.030 |

Every corner passes in both, with dnl_inl_ok = 1 and no clipping.

| 40 samples at tt | Schematic | Extracted |
|---|---|---|
| \|DNL\| (LSB), least, mean, greatest | 0.023, 0.088, 0.253 | 0.027, 0.101, 0.209 |
| \|INL\| (LSB), least, mean, greatest | 0.065, 0.138, 0.292 | 0.070, 0.163, 0.250 |
| Samples with dnl_inl_ok = 1 | 40 | 40 |
| ENOB (bit), mean | 10.948 | 10.987 |
| ENOB (bit), range | 10.837 to 10.972 | 10.943 to 11.018 |

None of the 80 sample runs clips. A sample of the extracted study is not the same draw as the sample of the same number on the schematic. The extracted array lists its units in another order and adds the 136 dummies, which draw their own mismatch, so the two columns compare as spreads, not sample by sample.

The feed offsets stay under 0.1 fF, and the DNL at the corners grows by 0.013 to 0.021 LSB, far from the -0.27 LSB at the 512 transition that the sizing expected from the full 0.4 fF budget. ENOB rises above 11 bits because the top-plate parasitic shrinks every DAC step by 4.6% while the sampled input stays the same, so the ±3.0 V input spans more codes of a finer step. The cost of that is headroom at the ends of the range, which the full_scale_headroom row is to hold with the carry bench, and that bench is not written yet.

The schematic run took 184.6 s and the study 238.5 s, each with four runs side by side on four cores, so a run took about 17 s on the schematic and 22 s with the extracted array.
