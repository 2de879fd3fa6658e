# Comparator

The comparator of sar_front is a two-stage dynamic comparator. While CMPCLK is low, the reset devices hold both integration nodes DP and DN at VDD and the latch outputs at VSS. When CMPCLK rises, the tail mirror's current flows through the input pair, and DP and DN fall at rates that differ by the pair's gm times the differential top plate. Once an integration node has fallen by about a PMOS threshold, the latch input PMOS on that side start to conduct and the latch regenerates. The side whose top plate is higher wins, so a positive differential gives OUTP high. As soon as either latch output rises, its two pull-downs empty both integration nodes, which ends the slow part of the regeneration and keeps the pair's gate charge off the top plates, as the section on kickback explains. The sizes come from sizing/comparator.tcl and are explained in doc/sizing.md.

Three benches hold the comparator to its rows inside sar_front. They drive sar_front from its pins with every group parked at VCM (EN low), so that the plates hold what the bootstrapped switches sampled. Each opens with a hold phase and drops its first conversion, since the bootstrap capacitor must fill first. signoff runs all three on the schematic at tt, ss and ff.

## Results on the schematic

Each figure comes from `signoff sim signoff/sar_front.toml BENCH --schematic`, the three corners side by side, on the commit that brings in the cross pull-downs and the pair of two fingers.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| decision.tdec_ns, worse of ±0.5 LSB | max 300 ns | 143.0 | 145.8 | 123.4 |
| decision.held_pos_lsb | | 0.4998 | 0.4999 | 0.4998 |
| decision.held_neg_lsb | | -0.4999 | -0.4999 | -0.4999 |
| decision.model_ratio | 0.67 to 1.5 | 0.897 | 0.972 | 0.785 |
| kickback.peak_pos_lsb, at +0.5 LSB | | 0.066 | 0.043 | 0.100 |
| kickback.peak_neg_lsb, at -0.5 LSB | | 0.068 | 0.042 | 0.101 |
| kickback.left_pos_lsb, left after +3.0 V | | 0.0071 | 0.052 | 0.017 |
| kickback.left_neg_lsb, left after -3.0 V | | 0.0075 | 0.052 | 0.017 |
| kickback.kick_lsb | max 0.25 LSB | 0.068 | 0.052 | 0.101 |
| kickback.model_ratio | 0.67 to 1.5 | 0.991 | 0.980 | 1.018 |
| noise.noise_uvrms | max 250 uV | 121.3 | 159.4 | 94.3 |
| noise.model_ratio | 0.67 to 1.5 | 1.125 | 1.076 | 1.116 |

The decision row passes with half of its limit to spare, and the decision time stays within the plan's budget of 150 ns at every corner. The kickback row passes with 2.5 times margin at ff, its worst corner, where the peak sits at the plan's budget of 0.1 LSB. At ss the error left after a full-scale residue is the larger part of the figure. All these rows stay open until sar_front is drawn and extracted.

## Decision time

The decision bench samples +0.5 LSB and then -0.5 LSB (LSB = 6.0 V / 2048) in two conversions after the dropped one, and takes one decision on each. The time runs from CMPCLK rising through half of VDD to the deciding output rising through half of VDD, and the figure is the larger of the two. A decision of the wrong sense, or none while CMPCLK is high, prints no time, so the row fails. The bench prints the held differential just before each decision, which shows that the switches' charge injection leaves the overdrive at 0.4998 LSB to 0.4999 LSB.

The hand calculation is C·swing/(Itail/2) + τ·ln(VDD/(gain·0.5 LSB)) with the integration capacitance, swing, tail current, latch time constant and gm/Id of the sizes table. The table gives C and τ at their worst corner only, so the calculation is slow at tt and ff. The bench also comes out faster because the tail mirror's output fingers sit at a higher VDS than its diode and carry about 11% more than six times IBIAS. Our own row decision_model holds the ratio between 0.67 and 1.5, which a factor of 2 in either the bench or the table would break.

These decisions need care in ngspice. They rest on a few hundred microvolts between nodes near 1.65 V, and ngspice's Newton tolerance is reltol times the node voltage. With the configuration's reltol=1e-4 and steps of up to 5 ns, both decisions at ff came out the wrong way, and with steps of up to 20 ns the same happened at tt. Steps of at most 2 ns with reltol=1e-4 gave decisions of the right sense at all three corners, 139.2 ns to 139.3 ns at tt, 141.5 ns to 141.7 ns at ss and 120.2 ns at ff. The benches now run with reltol=1e-5 and steps of at most 10 ns, which give the figures above within 0.3 ns of those.

## Kickback

The kickback bench takes two decisions on each held input, at +0.5 LSB, at -0.5 LSB, at +3.0 V and at -3.0 V. Its figure is the larger of the peak differential top-plate disturbance during a decision at ±0.5 LSB, read over the whole comparator cycle, and the change of the held differential between the two decisions at full scale.

### What kicked

In the first comparator only the winning side's pull-down fired. Once the latch had regenerated, it emptied that side's integration node in under a nanosecond, and the pair's gate charge pulled about 2 mV off that side's top plate. The big groups' bottom plates hang on switches of several kilohms and can't follow such an edge, so for that nanosecond the top plate is a fraction of Ct. We measured that fraction by pushing 1 fC into the held P plate of the sar_front schematic at ss between the sample and the first decision. A pulse of 0.3 ns moved the plate by 2.23 mV, as onto 0.45 pF, and one of 1.2 ns by 0.87 mV, as onto 1.15 pF, while the same charge settles to 87 uV on the whole 11.8 pF. The peak was 0.591, 0.574 and 0.593 LSB at tt, ss and ff, against 0.25 LSB. What it left at the next decision was small, 0.007 LSB to 0.052 LSB.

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

Our own row kickback_model holds the bench's peak at ±0.5 LSB to a second simulation in sizing/comparator.tcl. It runs the comparator rendered from its schematic at the sizes just chosen on the top plates of two DAC sides parked at VCM, each group's units lumped into one cap_cmim with m, without the sampling switches, and decides once at +0.5 LSB. The plates hold their level through 1 Gohm, whose time constant of 12 ms is far beyond the cycle. It gives 0.068, 0.044 and 0.099 LSB at tt, ss and ff (cmp_kick_lsb_tt, _ss and _ff), and the bench comes out at 0.99, 0.98 and 1.02 times that. The plan's first model, Q/(Cu·VREF), spread the charge over the whole of Ct and came out 8 to 10 times under the old peak. The new model shares the circuit with the bench, so it catches a fault in the bench's reading, its timing or its LSB, but not in the circuit itself.

## Noise

The transient models of the kit carry no noise, so the noise bench adds it. It is a signoff command, benches/noise.tcl, that runs at each corner in this order.

1. A static case of sar_front with CMPCLK high, the top plates held at VCM, the integration nodes held half a swing under VDD and the tail held at its own operating point. Each pair device's drain noise then flows whole into the sense of its own drain, and .noise gives its density from 1 kHz to 100 MHz. The flicker corner of these thick-oxide devices lies near 2 MHz at the pair's 0.28 uA, inside the integration band, so the 1/f part matters.
2. Each device's density becomes a noise waveform of our own, a current from that device's drain to the tail. The waveform is a sum of lines every 1/(N·5 ns), from the lowest up to 25 MHz, each with the amplitude that the .noise density asks for and a phase drawn from Tcl's rand() after srand() with the run's seed. Its N samples every 5 ns feed a B source through pwl(time, ...), and the amplitudes make up for the sinc⁴ roll-off of the linear interpolation. N is the smallest power of two that covers the S-curve.
3. The sources are checked. In the static case, with drains and tail held, each drain's sense must carry its own source's current and nothing of the other's. A transient of the sources alone over one whole period, read every 2.5 ns, then gives their periodogram, which must match the .noise contributions in four bands from 0.2 MHz to 25 MHz within 10%. This is our own row noise_source_psd.
4. The S-curve. After the hold phase and a dropped conversion at the first offset, each of seven offsets from -3σ to +3σ is sampled once and decided on 12 times, in a shuffled order so that a slow drift does not line up with the offsets. The offsets come from the predicted σ of step 5. The comparator runs a cycle of 300 ns here, 200 ns to decide and 100 ns to reset, since only the integration of about 140 ns sets the noise. A maximum-likelihood probit fit of all 84 decisions against the held differential that each saw gives σ, with the centre fitted too.
5. The cross-check integrates each device's input-referred .noise density through the integrator's window sinc²(f·T), with T = C·swing/Id, from the lowest line up. Our own row noise_model holds the S-curve σ within 0.67 to 1.5 of it.

The plan asks for trnoise sources, and we use our own waveforms for two reasons. This ngspice draws new trnoise samples on every run whatever the seed, so no figure would repeat. trnoise and PWL sources also set a breakpoint at every sample, which cuts the step after each one, while a B source sets none. Because every line has its exact amplitude, one record already has the target spectrum, and the check of step 3 needs no averaging.

A decision costs 6 s to 10 s of ngspice in sar_front, since the small differentials need reltol=1e-5 and the latch and the reset need many short steps. The plan's short form takes 40 decisions at each offset, which would cost 30 to 50 core-minutes a corner, so the bench takes 12 and the short form of the plan stays open in signoff/pending. With 84 decisions spread over ±3 of the predicted σ, the fitted σ scatters by 18% to 20% from seed to seed, as the probit fit's information at these offsets gives. The S-curve deck also loosens ngspice's charge tolerance to 1e-13 C, which saves a quarter of the Newton iterations. A current tolerance of 1e-10 A saved as much again, but stopped the run at ff with a timestep too small at the bias node, so we left it at its default. We ran a copy of the bench with its sources at zero and offsets of 0, ±20, ±40 and ±60 uV, six decisions each, at tt. With that tolerance one decision of 36 at ±20 uV to ±60 uV came out on the wrong side, at -20 uV, and none with ngspice's defaults, while a charge tolerance of 1e-12 C put 4 of 24 at ±40 uV and ±60 uV on the wrong one. The numerical scatter is therefore about 15 uV or less, which adds under 1% to σ in quadrature.

tests/tcl/benches.tcl checks the waveform's spectrum bin by bin, its repeat under one seed, and the density of a source in an ngspice transient. tests/tcl/measure.tcl checks the probit fit on synthetic decisions of known σ.

### Results

Each figure comes from `signoff sim signoff/sar_front.toml noise --schematic`, the three corners side by side, on the commit that brings in the cross pull-downs and the pair of two fingers.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| noise.noise_uvrms, S-curve σ | max 250 uV | 121.3 | 159.4 | 94.3 |
| noise.centre_uv | | -15.9 | -9.6 | -12.7 |
| noise.model_uvrms, integrated .noise | | 107.9 | 148.2 | 84.5 |
| noise.model_ratio | 0.67 to 1.5 | 1.12 | 1.08 | 1.12 |
| noise.psd_error_pct, worst band of both sources | max 10% | 1.88 | 1.88 | 1.87 |
| noise.integration_ns, C·swing/Id | | 141.3 | 131.9 | 133.2 |
| noise.pair_current_na, each side | | 318.1 | 320.3 | 333.1 |

The shares of ones at the seven offsets, from -3 to +3 times the predicted σ, were 0, 0, 0.33, 0.67, 0.67, 1 and 1 at tt and ff, and 0, 0, 0.25, 0.67, 0.67, 1 and 1 at ss. One seed draws the same phases at every corner, and the offsets scale with the predicted σ as the sources do, so the corners decide alike.

With a pair of one finger the same bench gave 140.3, 185.8 and 122.6 uV at tt, ss and ff. The sizing's noise equation had left out the pair's flicker noise, whose corner lies inside the integration band, and at ss the S-curve came out a quarter over the plan's budget of about 150 uV. The sizing now splits the pair's drain noise into its white and 1/f parts from .noise at 10 MHz and 100 kHz, and passes the 1/f part through the integration window from 10 kHz up (doc/sizing.md). Evaluated with one finger at the final integration capacitance, that term gives 101 uV at ss, two thirds of the budget. The sizing now takes the fewest fingers whose flicker noise is at most half the budget, which is two, 72 uV at ss, and grows the integration capacitors and the tail so that the whole comes to 150 uV. The S-curve at ss reads 159 uV, 6% over the budget and well within the 18% to 20% that its σ scatters from seed to seed, and 64% of the row's limit. The larger pair doubles the kickback (see Kickback). The pending row fietile:budget:comparator_noise keeps the 6%.

σ stays under the 250 uV row at every corner.

The psd error comes almost all from the top band. Reading the interpolated waveform every half sample weighs it by cos⁴ where the interpolation gives sinc⁴, about 2% apart at 25 MHz, and the lower bands agree within 0.4%.

The S-curve comes out 1.08 to 1.12 times the integrated .noise. The cross-check takes the pair's gm from the static case, with the drains held at mid-swing, while in the transient the drains fall through the whole swing and the latch adds its own delay to the window. The lines above 25 MHz, which the sources leave out, would take about 3% off the S-curve.

Two parts of the comparator's noise are left out of the S-curve. The kT/C that the reset devices leave on the integration nodes is a sample taken as CMPCLK rises, which a stationary source can't give without steps far below 1 ns, and the sizing estimates it at 22 uV at tt and 36 uV at ss, referred to the input. The latch's own noise is divided by the preamp's gain squared. The S-curve would therefore read a little low, by about 1.5% at ss if the reset noise adds in quadrature.

## Layout

blocks/comparator.tcl draws the comparator with the package's commands, and `make` writes build/gds/comparator.gds from it. The pair is a fie::pair of two fingers a side in AABB order with a dummy at each end, the tail mirror a fie::mirror of one diode finger and cmp_tail_ratio output fingers in centroid order, and the clock switch a single finger. Each of the three stands in its own ptap ring from fie::ring, one under the other on the block's vertical axis. The integration capacitors are MIM cells of cmp_cint_side from leaf::cmim, one on each side of the axis. The other devices sit in an NMOS row with a ptap strip and a PMOS row above it with an ntap strip, in slots mirrored about the same axis, and a channel of Metal3 tracks between the rows wires them. The block is 33.2 um by 50.3 um, 1673 um² as signoff's lvs reports it.

The dummies of the pair and the mirror have all four terminals on VSS, and the schematic lists them the same way, so they change nothing in a simulation. blocks/comparator.tags names the three rings, one line each with the ringed cell's name and its tap type, ptap or ntap, and `#` starting a comment. `make layout` runs checks/layout on the block with it, which fails when a named cell, wherever it is placed, has no closed tap ring of that type around its box. The fault ring_deleted puts the clock switch in a plain cell in place of its ring and keeps the tag list, and checks/layout must name the missing ring.

### The pair

The pair is AABB rather than the common-centroid ABBA. The cross pull-downs cancel their edge on the top plates only as far as DP couples to INP as DN does to INN. In ABBA, A holds the two drains at the ends of the row and B one shared drain in the middle, and fie::pair puts DB's bus between DA's and S. The extracted comparator then had 0.202 fF from DP to INP against 0.058 fF from DN to INN, and with it in place of the schematic's comparator the kickback deck peaked at 0.114 LSB at +0.5 LSB against 0.070 LSB at -0.5 LSB at ss, and at 0.141 LSB at tt (the runs of Figures after extraction). AABB is its own mirror image with A and B swapped, and both couplings come out at 0.118 fF. The centroids of A and B then lie two finger pitches apart, about 2 um, so a gradient across the pair adds an offset in proportion to that short distance, small beside the random mismatch of fingers this size (the offset study stands in signoff/pending).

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
