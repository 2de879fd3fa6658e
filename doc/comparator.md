# Comparator

The comparator of sar_front is a two-stage dynamic comparator. While CMPCLK is low, the reset devices hold both integration nodes DP and DN at VDD and the latch outputs at VSS. When CMPCLK rises, the tail mirror's current flows through the input pair, and DP and DN fall at rates that differ by the pair's gm times the differential top plate. Once an integration node has fallen by about a PMOS threshold, the latch input PMOS on that side start to conduct and the latch regenerates. The side whose top plate is higher wins, so a positive differential gives OUTP high. As soon as either latch output rises, its two pull-downs empty both integration nodes, which ends the slow part of the regeneration and keeps the pair's gate charge off the top plates, as the section on kickback explains. The sizes come from sizing/comparator.tcl and are explained in doc/sizing.md.

Three benches hold the comparator to its rows. The decision and kickback benches drive sar_front from its pins with every group parked at VCM (EN low), so that the plates hold what the bootstrapped switches sampled. The noise bench decides on the comparator carved out of the same netlist with its two top plates. signoff runs all three on the schematic at tt, ss and ff.

## Results on the schematic

Each figure comes from `signoff sim signoff/sar_front.toml BENCH --schematic`, the three corners side by side, the decision figures on the commit that rebuilds the benches for their cost and the kickback figures on the commit that takes the kickback bench's steps to 5 ns. The noise figures are in the section on noise.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| decision.tdec_ns, worse of ±0.5 LSB | max 300 ns | 142.9 | 145.5 | 123.2 |
| decision.held_pos_lsb | | 0.4998 | 0.4999 | 0.4998 |
| decision.held_neg_lsb | | -0.4999 | -0.4999 | -0.4999 |
| decision.model_ratio | 0.67 to 1.5 | 0.896 | 0.970 | 0.784 |
| kickback.peak_pos_lsb, at +0.5 LSB | | 0.066 | 0.042 | 0.100 |
| kickback.peak_neg_lsb, at -0.5 LSB | | 0.068 | 0.043 | 0.101 |
| kickback.left_pos_lsb, left after +3.0 V | | 0.0116 | 0.0094 | 0.0136 |
| kickback.left_neg_lsb, left after -3.0 V | | 0.0116 | 0.0093 | 0.0139 |
| kickback.kick_lsb | max 0.25 LSB | 0.068 | 0.043 | 0.101 |
| kickback.model_ratio | 0.67 to 1.5 | 0.989 | 0.990 | 1.019 |

The decision row passes with half of its limit to spare, and the decision time stays within the plan's budget of 150 ns at every corner. The kickback row passes with 2.5 times margin at ff, its worst corner, where the peak sits at the plan's budget of 0.1 LSB. The error left after a full-scale residue is a fifth of the peak or less. All these rows stay open until sar_front is drawn and extracted.

## Decision time

The decision bench holds +0.5 LSB and then -0.5 LSB (LSB = 6.0 V / 2048) in two conversions and takes one decision on each. The time runs from CMPCLK rising through half of VDD to the deciding output rising through half of VDD, and the figure is the larger of the two. A decision of the wrong sense, or none while CMPCLK is high, prints no time, so the row fails. The bench prints the held differential just before each decision, which shows that the switches' charge injection leaves the overdrive at 0.4998 LSB to 0.4999 LSB.

The hand calculation is C·swing/(Itail/2) + τ·ln(VDD/(gain·0.5 LSB)) with the integration capacitance, swing, tail current, latch time constant and gm/Id of the sizes table. The table gives C and τ at their worst corner only, so the calculation is slow at tt and ff. The bench also comes out faster because the tail mirror's output fingers sit at a higher VDS than its diode and carry about 11% more than six times IBIAS. Our own row decision_model holds the ratio between 0.67 and 1.5, which a factor of 2 in either the bench or the table would break.

These decisions need care in ngspice. They rest on a few hundred microvolts between nodes near 1.65 V, and ngspice's Newton tolerance is reltol times the node voltage. On the first comparator, with the configuration's reltol=1e-4 and steps of up to 5 ns, both decisions at ff came out the wrong way, and with steps of up to 20 ns the same happened at tt. Steps of at most 2 ns with reltol=1e-4 gave decisions of the right sense at all three corners, and reltol=1e-5 with steps of at most 10 ns gave the same times within 0.3 ns. The decision and kickback benches run at the latter, and the kickback bench at steps of at most 5 ns. Once the bootstrap plate grew to 7.35 um, its run at ff with steps of up to 10 ns stopped in the second decision at +3.0 V with a time step too small at the node IBIAS, and at 5 ns its decisions at ff came out within 0.1 ns of the decisions that the stopped run had taken.

### Operating point and timeline

Both benches start with the sampling switches off, so the top plates have only the switches' leakage to set them at DC. Every gmin and source stepping method then failed at ss, and ngspice took its transient fallback for the operating point. From there the held plates at ss drifted by about 90 uV in each comparator cycle, which made up the error of 0.052 LSB that the kickback bench read after a full-scale residue at ss. Each bench now ties each top plate to VCM through 1 Tohm. Its time constant on a plate's 11.8 pF is 11.8 s, so over a run it moves a plate held 1.5 V from VCM by about 2 uV. With `option noopiter` ngspice goes straight to gmin stepping, which converges at every corner. The direct iteration failed at every corner, and at ff it left the sparse solver with an ordering of nine times the fill-in of tt and ss, which made the run 2.4 times as long.

The benches used to open with a hold phase of 10 us less the track time and drop their first conversion of 10 us, so that the bootstrap capacitors had filled. Now the hold phase lasts 300 ns, and every conversion tracks for 500 ns, settles for 200 ns and takes its decisions at once, 1.3 us for one decision and 1.9 us for two. The inputs are ideal held levels, which the switches track in 500 ns as the plates' held differentials show. CMPCLK starts high and falls at 50 ns, so that each bench opens as after a decision. The tail node floats while CMPCLK is low, and from the DC operating point it sits near 2.5 V where a decision leaves it near 1.1 V. In the old decision bench at ff, the dropped conversion's decision took 126.3 ns against 123.4 ns for the later ones, and in the new one with CMPCLK low from the start the first decision took 125.5 ns against 123.2 ns. The kickback bench now takes one decision at ±0.5 LSB and two only at the ends of the range.

A settle time of 100 ns in place of 200 ns moved no decision by more than 0.36 ns, but saved only 5% of the decision bench's time and none of the kickback bench's, since the time goes into the switch edges and the decisions rather than the quiet parts.

We ran both benches with `signoff sim signoff/sar_front.toml BENCH --schematic` before and after the change, on the commit with the repaired comparator and in a copy with the new benches, and read each decision's time from their data files. Every decision keeps its sense, and the largest change is 0.39 ns. The old benches took a second decision at ±0.5 LSB, which the table leaves out.

| Bench | Input | Output | tt, ns, before and after | ss, ns | ff, ns |
|---|---|---|---|---|---|
| decision | +0.5 LSB | OUTP | 142.97, 142.90 | 145.80, 145.50 | 123.36, 123.23 |
| decision | -0.5 LSB | OUTN | 142.97, 142.87 | 145.81, 145.43 | 123.38, 123.25 |
| kickback | +0.5 LSB | OUTP | 142.96, 142.86 | 145.79, 145.50 | 123.15, 123.29 |
| kickback | -0.5 LSB | OUTN | 143.01, 142.88 | 145.76, 145.55 | 123.37, 123.35 |
| kickback | +3.0 V, first | OUTP | 22.00, 21.95 | 29.09, 29.00 | 13.65, 13.65 |
| kickback | +3.0 V, second | OUTP | 21.91, 21.88 | 28.95, 28.94 | 13.64, 13.62 |
| kickback | -3.0 V, first | OUTN | 22.05, 21.93 | 29.16, 29.02 | 13.67, 13.65 |
| kickback | -3.0 V, second | OUTN | 21.91, 21.90 | 28.95, 28.94 | 13.64, 13.63 |

The peaks at ±0.5 LSB moved by at most 0.003 LSB. The error left after a full-scale residue fell from 0.052 to 0.001 LSB at ss, as the drift went away, and moved by at most 0.0013 LSB at tt and ff. With steps of at most 5 ns it reads 0.009 to 0.014 LSB at the three corners, so at this level it rests on the simulator's steps as much as on the circuit.

## Kickback

The kickback bench takes one decision on a held input of +0.5 LSB and one on -0.5 LSB, and two each on +3.0 V and -3.0 V. Its figure is the larger of the peak differential top-plate disturbance during a decision at ±0.5 LSB, read over the whole comparator cycle, and the change of the held differential between the two decisions at full scale.

### What kicked

In the first comparator only the winning side's pull-down fired. Once the latch had regenerated, it emptied that side's integration node in under a nanosecond, and the pair's gate charge pulled about 2 mV off that side's top plate. The big groups' bottom plates hang on switches of several kilohms and can't follow such an edge, so for that nanosecond the top plate is a fraction of Ct. We measured that fraction by pushing 1 fC into the held P plate of the sar_front schematic at ss between the sample and the first decision. A pulse of 0.3 ns moved the plate by 2.23 mV, as onto 0.45 pF, and one of 1.2 ns by 0.87 mV, as onto 1.15 pF, while the same charge settles to 87 uV on the whole 11.8 pF. The peak was 0.591, 0.574 and 0.593 LSB at tt, ss and ff, against 0.25 LSB. What it left at the next decision was small, 0.007 LSB to 0.052 LSB in the bench of that time.

### Candidates

We tried three changes on the sar_front schematic at ss, each in a copy of the commit before this repair with only the comparator's schematic changed, and ran `signoff sim signoff/sar_front.toml BENCH --schematic --corner ss` for the kickback, decision and smoke_comparator benches. The current is the smoke deck's average over its 600 ns cycles.

| Candidate | Peak at ±0.5 LSB | kick_lsb | tdec_ns | Current, uA |
|---|---|---|---|---|
| Pull-down of the winning side, as drawn before | 0.574 | 0.574 | 141.3 | 1.03 |
| No pull-down | 0.002 | 0.053 | 154.0 | 1.28 |
| Pull-down of the winning side, 1.0/20 um | 0.287 | 0.287 | 207.3 | 2.55 |
| Pull-downs of both sides from either output | 0.022 | 0.052 | 145.7 | 1.11 |

Without a pull-down, both integration nodes keep falling at nearly the same rate after the decision and the kick is tiny. But the latch input PMOS stay barely on for longer, so the outputs rise slowly, the buffers draw crowbar current, and the decision at ss takes longer than the plan's 150 ns. A long pull-down slows the edge only to tens of nanoseconds, which is still far faster than the big groups' VCM switches, and it makes the regeneration much slower. A cascode between the pair and the integration nodes does not help while a pull-down takes the node to VSS, since the cascode then drops into its linear region and its source follows the node down.

We chose the fourth. Each latch output drives two pull-downs, one on each integration node, so both nodes fall together on the same edge. The pair's gate charge then lands on both top plates alike, about 2.6 mV each at ss, and the comparator sees only its common mode. What reaches the plates differentially comes from the integration nodes starting that edge a little apart, by the preamp's difference at the moment the latch fires, about 20 mV at ss and 0.5 LSB. The winning side reaches each level of the edge a few picoseconds earlier, and the differential peak rides on the steepest part of the common-mode step. Its size is the pair's gate capacitance times that difference over the fraction of Ct that follows the edge, so it grows with the pair's fingers and with the preamp's gain, which is highest at ff. In the same copies at ss it doubled, from 0.022 to 0.045 LSB, when the pair went from one finger to two for its flicker noise (see Noise). The 2.6 mV and 20 mV come from a copy of the one-finger kickback deck at ss that also saves the integration nodes. The regeneration keeps its speed, since the winning node is still emptied at once.

### The model

Our own row kickback_model holds the bench's peak at ±0.5 LSB to a second simulation in sizing/comparator.tcl. It runs the comparator rendered from its schematic at the sizes just chosen on the top plates of two DAC sides parked at VCM, each group's units lumped into one cap_cmim with m, without the sampling switches, and decides once at +0.5 LSB. The plates hold their level through 1 Gohm, whose time constant of 12 ms is far beyond the cycle. It gives 0.068, 0.044 and 0.099 LSB at tt, ss and ff (cmp_kick_lsb_tt, _ss and _ff), and the bench comes out at 0.99, 0.99 and 1.02 times that. The plan's first model, Q/(Cu·VREF), spread the charge over the whole of Ct and came out 8 to 10 times under the old peak. The new model shares the circuit with the bench, so it catches a fault in the bench's reading, its timing or its LSB, but not in the circuit itself.

## Noise

The transient models of the kit carry no noise, so the noise bench adds it. It is a signoff command, benches/noise.tcl, that decides on the comparator carved out of the netlist that signoff hands it. The parked DAC switches move nothing during an S-curve and add no noise, so the carving keeps only what the comparator sees of the block: the netlist's comparator, and on each input the plate's units as one kit cap_cmim with m on VCM (so that the ss corner picks up the capacitor's own corner) and the sampling switch's device, off, on the plate. The bench reads the unit's size, their count and the switch's line out of the netlist's cdac_array and bootsw. It runs at each corner in this order.

1. A static case with CMPCLK high, the top plates held at VCM, the integration nodes held half a swing under VDD and the tail held at its own operating point. Each pair device's drain noise then flows whole into the sense of its own drain, and .noise gives its density from 1 kHz to 100 MHz.
2. Each device's density becomes a noise waveform of our own, a current from that device's drain to the tail. The waveform is a sum of lines every 1/(N·5 ns), from the lowest up to 25 MHz, each with the amplitude that the .noise density asks for and a phase drawn from Tcl's rand() after srand() with the run's seed. Its N samples every 5 ns feed a B source through pwl(time, ...), and the amplitudes make up for the sinc⁴ roll-off of the linear interpolation. N is the smallest power of two that covers the S-curve, 16384 samples or 81.92 us, so the lowest line lies at 12.2 kHz.
3. The sources are checked. In the static case, with drains and tail held, each drain's sense must carry its own source's current and nothing of the other's. A transient of the sources alone over one whole period, read every 2.5 ns, then gives their periodogram, which must match the .noise contributions in four bands from 0.2 MHz to 25 MHz within 10%. This is our own row noise_source_psd.
4. The S-curve of 204 decisions. Each decision takes a new offset, one of ±0.5, ±1 and ±1.5 times the predicted σ of step 5, 34 times each, in an order shuffled with the run's seed. While CMPCLK is low, a conductance of 10 mS pulls each plate to its level for the next decision and then ramps to zero in 3 ns, so the plate holds the level and no switch injects charge. The levels sit around the common level that the whole block's plates hold once its switches open, 1.54, 1.42 and 1.72 mV under VCM at tt, ss and ff in the decision bench. The comparator runs a cycle of 300 ns, 200 ns to decide and 100 ns to reset, since only the integration of about 140 ns sets the noise. A maximum-likelihood probit fit of all decisions against the held differential that each saw gives σ, with the centre fitted too, and the bench writes every decision to decisions.txt in its run folder.
5. The cross-check integrates each device's input-referred .noise density through the integrator's window sinc²(f·T), with T = C·swing/Id, from the lowest line up. Our own row noise_model holds the S-curve σ within 0.67 to 1.5 of it.

The plan asks for trnoise sources, and we use our own waveforms for two reasons. This ngspice draws new trnoise samples on every run whatever the seed, so no figure would repeat. trnoise and PWL sources also set a breakpoint at every sample, which cuts the step after each one, while a B source sets none. Because every line has its exact amplitude, one record already has the target spectrum, and the check of step 3 needs no averaging.

### Why a new offset every decision

Decisions 300 ns apart share most of the pair's flicker noise, whose corner lies inside the integration band. The bench used to take 12 decisions in a row at each of seven offsets, and a block of decisions then acts like one draw of a slow offset rather than twelve draws. With one finger in the pair, a trial in the review of the plan with 10 decisions in a row at each offset gave σ of 28.4 uV at tt, and 133.6 and 149.9 uV when the same blocks were moved to two later parts of the noise record, against 139.3 uV with a new offset at every decision. A new offset every decision, in a shuffled order over the whole record, lets the slow part of the noise act as it does in a conversion, where it moves every decision a little.

### Carving against the whole block

The carved netlist holds the comparator's 42 devices, two switches and two lumped capacitors, where sar_front holds about 500 transistors and 2192 unit capacitors. `tclsh benches/noise.tcl block`, run in a copy of the tt run folder with the same header, netlist and seed, takes the same S-curve on the whole sar_front, with its sampling switches held off, every group parked at VCM and the same conductance on its plates. All 204 decisions came out the same as on the carved comparator, with each held differential within 1.0 uV and 0.43 uV apart on average, and σ of 95.07 uV against 95.38 uV. The whole block's S-curve took 1263 s of ngspice, 6.2 s a decision, where the carved one takes 68 s to 84 s, 0.33 s to 0.41 s a decision. Its plates are the DAC's own, and the carved plates differ from them only in their switches, whose resistance sets how fast a big group follows a fast edge. So the kickback bench, which needs that, stays on the whole block.

### Tolerance

The S-curve runs at reltol=1e-5 with steps of at most 10 ns, and at ngspice's default charge tolerance. Run again in a copy of the tt run folder with reltol=1e-6 and steps of at most 5 ns, all 204 decisions came out the same and each held differential within 0.008 uV, and σ moved from 95.383 to 95.385 uV. With ngspice's default reltol of 1e-3, 19 of the 204 decisions were not taken while CMPCLK was high, and the shares of ones stood near 0.5 at every offset. The bench used to set a charge tolerance of 1e-13 C, which the decision bench's speed study found to move decisions by up to 0.9 ns, and it no longer does.

tests/tcl/noise.tcl checks the carving on a small netlist of its own and the schedule of offsets, levels and clock. tests/tcl/benches.tcl checks the waveform's spectrum bin by bin, its repeat under one seed, and the density of a source in an ngspice transient, and tests/tcl/measure.tcl the probit fit on synthetic decisions of known σ.

### Scatter from seed to seed

The seed draws the noise waveforms' phases and the order of the offsets. We ran the bench at tt and ss with SIGNOFF_SEED set to 2, 3, 4, 5 and 6 in copies of signoff's run folders, beside signoff's own seed of 1.

| Seed | tt, uV | ss, uV |
|---|---|---|
| 1 | 95.4 | 123.8 |
| 2 | 122.2 | 159.6 |
| 3 | 91.7 | 117.4 |
| 4 | 85.8 | 117.9 |
| 5 | 116.0 | 154.1 |
| 6 | 102.8 | 134.8 |
| mean | 102.3 | 134.6 |
| standard deviation | 14.3, 14% | 18.4, 14% |

The fitted σ of one run thus scatters by about 14% from seed to seed, where 84 decisions in blocks scattered by 18% to 20%. The mean over the six seeds is 0.95 and 0.91 times the integrated .noise at tt and ss.

### Results

Each figure comes from `signoff sim signoff/sar_front.toml noise --schematic`, the three corners side by side, on the commit that carves the comparator out of the netlist.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| noise.noise_uvrms, S-curve σ | max 250 uV | 95.4 | 123.8 | 75.3 |
| noise.centre_uv | | 1.7 | -6.6 | -5.6 |
| noise.model_uvrms, integrated .noise | | 107.9 | 148.2 | 84.5 |
| noise.model_ratio | 0.67 to 1.5 | 0.88 | 0.84 | 0.89 |
| noise.psd_error_pct, worst band of both sources | max 10% | 1.88 | 1.88 | 1.87 |
| noise.integration_ns, C·swing/Id | | 141.3 | 131.9 | 133.2 |
| noise.pair_current_na, each side | | 318.1 | 320.3 | 333.1 |
| noise.decisions | | 204 | 204 | 204 |
| noise.record_us, noise.lowest_khz | | 81.92, 12.2 | 81.92, 12.2 | 81.92, 12.2 |

The shares of ones at -1.5, -1, -0.5, 0.5, 1 and 1.5 times the predicted σ were 0.06, 0.09, 0.21, 0.94, 0.79 and 0.91 at tt, with 34 decisions each. One seed draws the same phases and order at every corner, and the offsets scale with the predicted σ as the sources do, so the corners decide much alike.

With a pair of one finger the bench of 84 decisions in blocks gave 140.3, 185.8 and 122.6 uV at tt, ss and ff, and with the pair of two fingers 121.3, 159.4 and 94.3 uV (`signoff sim signoff/sar_front.toml noise --schematic` on the commit that brings in the pair of two fingers). The sizing's noise equation had left out the pair's flicker noise, whose corner lies inside the integration band, and at ss the S-curve came out a quarter over the plan's budget of about 150 uV. The sizing now splits the pair's drain noise into its white and 1/f parts from .noise at 10 MHz and 100 kHz, and passes the 1/f part through the integration window from 10 kHz up (doc/sizing.md). Evaluated with one finger at the final integration capacitance, that term gives 101 uV at ss, two thirds of the budget. The sizing now takes the fewest fingers whose flicker noise is at most half the budget, which is two, 72 uV at ss, and grows the integration capacitors and the tail so that the whole comes to 150 uV. The larger pair doubles the kickback (see Kickback). With a new offset every decision the S-curve at ss reads 124 uV for seed 1 and 135 uV over six seeds, under the budget.

σ stays under the 250 uV row at every corner.

The psd error comes almost all from the top band. Reading the interpolated waveform every half sample weighs it by cos⁴ where the interpolation gives sinc⁴, about 2% apart at 25 MHz, and the lower bands agree within 0.4%.

The S-curve comes out 0.84 to 0.89 times the integrated .noise for seed 1, and 0.95 and 0.91 times it at tt and ss over six seeds. The cross-check takes the pair's gm from the static case, with the drains held at mid-swing, while in the transient the drains fall through the whole swing and the latch adds its own delay to the window. The lines above 25 MHz, which the sources leave out, would take about 3% off the S-curve.

Two parts of the comparator's noise are left out of the S-curve. The kT/C that the reset devices leave on the integration nodes is a sample taken as CMPCLK rises, which a stationary source can't give without steps far below 1 ns, and the sizing estimates it at 22 uV at tt and 36 uV at ss, referred to the input. The latch's own noise is divided by the preamp's gain squared. The S-curve would therefore read a little low, by about 1.5% at ss if the reset noise adds in quadrature.

## Layout

blocks/comparator.tcl draws the comparator with the package's commands, and `make` writes build/gds/comparator.gds from it. The pair is a fie::pair of two fingers a side in AABB order with a dummy at each end, the tail mirror a fie::mirror of one diode finger and cmp_tail_ratio output fingers in centroid order, and the clock switch a single finger. Each of the three stands in its own ptap ring from fie::ring, one under the other on the block's vertical axis. The integration capacitors are MIM cells of cmp_cint_side from leaf::cmim, one on each side of the axis. The other devices sit in an NMOS row with a ptap strip and a PMOS row above it with an ntap strip, in slots mirrored about the same axis, and a channel of Metal3 tracks between the rows wires them. The block is 33.2 um by 50.3 um, 1673 um² as signoff's lvs reports it.

The dummies of the pair and the mirror have all four terminals on VSS, and the schematic lists them the same way, so they change nothing in a simulation. blocks/comparator.tags names the three rings, one line each with the ringed cell's name and its tap type, ptap or ntap, and `#` starting a comment. `make layout` runs checks/layout on the block with it, which fails when a named cell, wherever it is placed, has no closed tap ring of that type around its box. The fault ring_deleted puts the clock switch in a plain cell in place of its ring and keeps the tag list, and checks/layout must name the missing ring.

### The pair

The pair is AABB rather than the common-centroid ABBA. The cross pull-downs cancel their edge on the top plates only as far as DP couples to INP as DN does to INN. In ABBA, A holds the two drains at the ends of the row and B one shared drain in the middle, and fie::pair puts DB's bus between DA's and S. The extracted comparator then had 0.202 fF from DP to INP against 0.058 fF from DN to INN, and with it in place of the schematic's comparator the kickback deck peaked at 0.114 LSB at +0.5 LSB against 0.070 LSB at -0.5 LSB at ss, and at 0.141 LSB at tt (the runs of Figures after extraction). AABB is its own mirror image with A and B swapped, and both couplings come out at 0.118 fF. The centroids of A and B then lie two finger pitches apart, about 2 um, so a gradient across the pair adds an offset in proportion to that short distance, small beside the random mismatch of fingers this size (see Conversion, Offset over mismatch).

### The channel

Each net and its mirror image must see the same neighbours, or the clock edges put different charges on the two sides and the comparator gains an offset. Our first channel gave each net one track across the whole block, in an order that was not symmetric, and the extracted comparator took the +0.5 LSB decision the wrong way at every corner. CLK coupled 1.1 fF into DP against 0.48 fF into DN, and 1.1 fF into LP against 2.05 fF into LN.

The channel gives each track of the left half to the mirrored net on the right half, so that DP's track on the left is DN's on the right. Only the latch outputs cross the axis, to the gates of the cross-coupled pair and of the cross pull-downs on the other side. They cross on two bridge tracks, which can't lie at one height, so each bridge runs between two CLKB tracks that span both bridges. A vertical that ends on the nearer bridge runs on to the farther one, as its mirror image does. The clock inverter sits on the axis with CLKB on the left column of its NMOS finger and the right column of its PMOS finger, so that LP and LN each face one CLKB column. TAIL leaves the pair's source bus on the axis and TAILM runs on Metal4 beside it, and CLK reaches the clock switch from both sides.

The mirrored couplings of the extracted comparator that differ most are DP and DN to CLK, 1.004 fF against 1.017 fF, and DP to LN against DN to LP, 0.600 fF against 0.589 fF. The others differ by less than 0.005 fF.

### Figures after extraction

signoff's drc, lvs and pex pass on the comparator. We ran the comparator's smoke deck on the schematic and on the extracted netlist, with `signoff sim signoff/sar_front.toml smoke_comparator --schematic` and `signoff sim signoff/sar_front.toml smoke_comparator`, on the commit that brings in the cross pull-downs and the pair of two fingers. The deck floats each input on 8 pF and decides at +0.5 LSB and then at -0.5 LSB.

| Figure | Netlist | tt | ss | ff |
|---|---|---|---|---|
| tdec_pos_ns, +0.5 LSB | schematic | 146.9 | 151.0 | 127.2 |
| | extracted | 171.6 | 179.2 | 152.9 |
| tdec_neg_ns, -0.5 LSB | schematic | 145.5 | 150.1 | 123.5 |
| | extracted | 169.9 | 178.4 | 143.3 |
| kick_pos_lsb | schematic | 0.0035 | 0.0024 | 0.0044 |
| | extracted | 0.0042 | 0.0030 | 0.0054 |
| iavg_ua | schematic | 1.15 | 1.20 | 1.13 |
| | extracted | 1.53 | 1.59 | 1.51 |

Both netlists give OUTP at +0.5 LSB and OUTN at -0.5 LSB at every corner.

The decision time grows by 16% to 20%. pex counts 79.1 fF of wiring in the comparator, and the integration nodes and latch outputs carry most of it, so both the integration and the regeneration slow down. The extracted time still leaves 40% of the decision row's 300 ns at every corner. The current grows by a third, since every cycle charges the wiring of the nets that swing, and now both integration nodes swing fully in every cycle.

The deck's kick is small on either netlist, because its plates are ideal 8 pF capacitors that follow every edge. To see the kick on the real plates, we put the extracted comparator in place of the schematic's in the kickback deck's run folders of `signoff sim signoff/sar_front.toml kickback --schematic` and ran ngspice and benches/kickback.tcl again. The peak came out at 0.072, 0.048 and 0.099 LSB at tt, ss and ff, 1.05, 1.09 and 1.00 times the model, and the error left after a full-scale residue at 0.008, 0.053 and 0.016 LSB. The kick at -0.5 LSB came out 7% to 10% under the one at +0.5 LSB.

A small systematic offset is left. We ran the extracted comparator alone with its inputs held at ±30 uV to ±300 uV around 1.65 V, at reltol=1e-5, two decisions in a row. It gave OUTP at -100 uV and OUTN at -300 uV at tt and ff, and OUTP at -30 uV and OUTN at -100 uV at ss, in decisions that follow another one. A decision of -50 uV after one of +3 mV or of -3 mV came out the same, so the offset is not a memory of the last decision. The offset of the layout is therefore between 100 uV and 300 uV at tt and ff and between 30 uV and 100 uV at ss, about 0.1 LSB at most. The schematic decided right at ±30 uV at every corner. The first decision after the operating point leaned the other way at ff, towards OUTN by more than 100 uV.
