# Linearity of the capacitor DACs

The DNL, INL and ENOB of sar_front come mostly from the weights of the two capacitor arrays, and the SAR logic decodes them with its own nominal weights. The linearity bench measures every group's weight of both arrays in ngspice, on the netlist that signoff hands it, and then converts with those weights in the same behavioural loop that the sizing script uses. Each corner and each Monte Carlo sample gets its own ngspice run, so every sample carries its own capacitor mismatch from the kit's models.

## Measuring the weights

The deck holds SAMPLE low and the comparator's clock off, starts both top plates at VCM with `.ic`, and lets them float. Every group starts with its bottom plates on VCM and then moves once, the largest group first, as in a conversion. The 512 group goes to VREF on the P side and every other group goes to VSS, so the top plates stay inside the swing that a conversion near zero gives. The N side always moves the other way. Moves come 400 ns apart, which is twice the sizing's settling time of the 512 group to a quarter LSB at ss, and the plates are read 5 ns ahead of each move.

A group's weight on one side is its plate's step as a share of Ct, the step over VREF − VCM where the plate went up and over VCM where it went down. The floating plates drift together by about 25 uV a microsecond, since their junctions leak toward VSS, and the slowest step of interest, the 1-unit group, is only 1.5 mV. So the deck has a quiet slot before the first move and after the last, and each side's step loses the drift over its slot, taken linearly between the two quiet slots' rates. The differential step of a group adds the moves of both sides in the sense of the group's move, and the common drift drops out of it. ngspice's `meas` prints seven digits, a microvolt on the plates, so the bench prints every read again with twelve.

The loop converts with the differential steps. The decoder's weights come from `function weight` of the SAR logic model, benches/sar_logic.v, and nowhere else, so a patch to the weight list that builds the arrays does not reach the decoder. The loop is cdac::intervals of the sizing script, which gives every code its exact input interval by splitting the input range at every comparison threshold. DNL and INL come from cdac::linearity with an endpoint fit, in units of the measured average code width, and a run passes when cdac::passes holds, that is, when |DNL| ≤ 0.5 LSB and |INL| ≤ 1 LSB hold together and neither end of the ±3.0 V input clips.

ENOB comes from a coherent sine of 4096 points and 2047 cycles through the same loop, one LSB inside each end of the input range, with its SINAD from a least-squares fit of the sine at its known frequency. It holds quantisation and the measured weights and nothing else. kT/C and comparator noise are left out, and the bench says so in its log. The converter decides eleven times over a span of 2048 LSB, so an ideal run gives close to 11 bits.

## Figures

| Figure | Meaning |
|---|---|
| linearity.dnl_lsb | largest \|DNL\|, endpoint fit |
| linearity.inl_lsb | largest \|INL\|, endpoint fit |
| linearity.dnl_inl_ok | 1 when the run passes as above, else 0 |
| linearity.clipped | 1 when an end of the input range clips |
| linearity.enob | ENOB of the sine through the loop |
| linearity.weight_pG, weight_nG | weight of group G of cdac_p and cdac_n as a share of Ct |

## Results on the schematic

These come from `signoff sim signoff/sar_front.toml linearity --schematic`, which ran the three corners and the 40 samples at tt. tests/fixtures/linearity_runs.txt holds every figure of that run.

| Corner | \|DNL\| (LSB) | \|INL\| (LSB) | ENOB (bit) |
|---|---|---|---|
| tt | 0.0064 | 0.0096 | 10.976 |
| ss | 0.0117 | 0.0237 | 10.976 |
| ff | 0.0152 | 0.0383 | 10.974 |

| 40 samples at tt | Least | Mean | Greatest |
|---|---|---|---|
| \|DNL\| (LSB) | 0.024 | 0.087 | 0.181 |
| \|INL\| (LSB) | 0.059 | 0.143 | 0.246 |
| ENOB (bit) | 10.906 | 10.948 | 10.975 |

All 40 samples pass, so the yield is 1.0 against the row's 0.95, and none clips. The schematic has no feed coupling, which the sizing budgets at 0.4 fF a group and which gives the sizing's mean DNL of −0.27 LSB at the 512 transition. These figures therefore show the arrays' mismatch alone, and the rows stay open until the extracted arrays give theirs.

## Checks of the method

We checked the transient steps once against a small-signal run at tt. That deck tied each top plate to VCM through 100 MΩ, drove VREF with an AC source and read the transfer to the top plate with each group in turn on VREF. It took 22 operating points with gmin stepping and 18 s. The 1-unit group gave 9.1864e-4 and the 512 group 0.470339, and the differential steps of the transient run agreed with the AC run within about 11 uV at reltol=1e-4. An earlier form of the deck moved each group up, down and back again, and the up and down steps agreed within 13 uV, under 0.005 LSB. reltol matters here. At 1e-3 the 256 group's step moved by 0.2 mV, and at 3e-3 the 1-unit group's step moved by 11%, so the bench runs at the reltol that signoff's header sets.

tests/tcl/linearity.tcl holds the cross-checks against the fixture.

| Check | Result |
|---|---|
| Each group's weight at tt against its units over the 1088 of a side, both arrays | within 1% for all 22, the 512 group at 0.470352 against 0.470588 |
| σ of the 1-unit group over the 40 samples against σu/1088 | 3.63e-6 and 4.27e-6 against 3.53e-6 |
| σ of the 512 group over the 40 samples | 4.75e-5 and 4.66e-5 against 5.82e-5 |
| The samples differ | σ of the DNL over the samples is not zero |
| Weight tables with one unit gone from the 512 group | DNL of −1.000 from both arrays, a missing code, and −0.500 from one |
| The loop against the sizing script's Monte Carlo, 100 sampled weight sets | the same DNL, INL and pass for every set, and the same count of failures as cdac::yield |

A group of n units holds the share w = n·Cu/Ct, and Ct holds the group too, so the share's σ is σu/1088·√((1−w)²·n + w²·(1088−n)). For the 512 group that is 0.73 of σu/√512 that the group alone would give, and the test uses the full form with a band of 0.67 to 1.5, which still catches a factor of two.

## Faults

| Fault | Patch | \|DNL\| at tt, ss, ff (LSB) |
|---|---|---|
| unit_512_both | the sizes table's 512 group becomes 511, which builds both arrays, and the decoder keeps 512 | 0.995 to 1.000 |
| unit_512_one_side | the top-level netlist script writes a copy of the DAC, its subcircuits named with _short, with 511 units in the 512 group after sar_front, and cdac_p alone uses it | 0.5047, 0.5105, 0.5094 |

Both fail the dnl row at every corner, and `signoff run` catches both. The test case decoder/fault_leaves_decoder applies the first patch to a copy of the repository and shows the decoder's weights unchanged. The second fault's figures come from the fault's own run in `signoff run signoff/sar_front.toml --only faults`, on the commit that lays out the DAC with its larger switches. An earlier netlist with single-finger switches gave 0.5004, 0.5101 and 0.5091 LSB. The one-sided drop halves the error at the 512 transition, so it lands right at the limit and is caught only by the arrays' own small systematic error on top of it, 0.4 thousandths of an LSB at tt. Over the 40 samples at tt its DNL runs from 0.34 to 0.61 LSB and 23 of 40 samples pass. Once the extracted arrays carry their feed coupling, whose mean DNL at the 512 transition the sizing puts at −0.27 LSB, this fault may land on either side of the limit, and an escape will be listed as a miss.

## Run time

A run takes 8 s to 11 s on the schematic, about 9 s at tt, 8 s at ss, 11 s at ff and 10.2 s on average over the 40 samples, timed by signoff with eight runs side by side on eight cores. doc/ci_budget.md carries these times.
