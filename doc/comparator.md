# Comparator

The comparator of sar_front is a two-stage dynamic comparator. While CMPCLK is low, the reset devices hold both integration nodes DP and DN at VDD and the latch outputs at VSS. When CMPCLK rises, the tail mirror's current flows through the input pair, and DP and DN fall at rates that differ by the pair's gm times the differential top plate. Once an integration node has fallen by about a PMOS threshold, the latch input PMOS on that side start to conduct and the latch regenerates. The side whose top plate is higher wins, so a positive differential gives OUTP high. The sizes come from sizing/comparator.tcl and are explained in doc/sizing.md.

Three benches hold the comparator to its rows inside sar_front. They drive sar_front from its pins with every group parked at VCM (EN low), so that the plates hold what the bootstrapped switches sampled. Each opens with a hold phase and drops its first conversion, since the bootstrap capacitor must fill first. signoff runs all three on the schematic at tt, ss and ff.

## Results on the schematic

Each figure comes from `signoff sim signoff/sar_front.toml BENCH --schematic --corner CORNER` on the commit that adds the benches.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| decision.tdec_ns, worse of ±0.5 LSB | max 300 ns | 139.3 | 141.4 | 120.2 |
| decision.held_pos_lsb | | 0.4999 | 0.4999 | 0.4999 |
| decision.held_neg_lsb | | -0.4999 | -0.4999 | -0.4999 |
| decision.model_ratio | 0.67 to 1.5 | 0.873 | 0.942 | 0.764 |
| kickback.kick_lsb | max 0.25 LSB | 0.738 | 0.727 | 0.726 |
| kickback.left_pos_lsb, left after +3.0 V | | 0.0065 | 0.052 | 0.017 |
| kickback.left_neg_lsb, left after -3.0 V | | 0.0071 | 0.052 | 0.017 |
| kickback.model_ratio | 0.67 to 1.5 | 10.3 | 10.2 | 10.1 |

The DAC's parked switches grew later against the bottom-plate kick (doc/sizing.md), and the SAR logic now releases the groups a cycle after SAMPLE rises. In `signoff run signoff/sar_front.toml` with those changes, kickback.kick_lsb is 0.591, 0.574 and 0.593 LSB at tt, ss and ff, and its model ratio 8.3, 8.0 and 8.3, since the stiffer switches hold more of the big groups' plates still under the spike. The noise figure at tt comes out at 150.1 uV, an S-curve of 12 decisions a point. The other figures of the table came out the same.

The decision row passes on the schematic with more than half of its limit to spare, and the decision time meets the plan's budget of about 150 ns. The kickback row does not pass, as its section explains. All these rows stay open until sar_front is drawn and extracted.

## Decision time

The decision bench samples +0.5 LSB and then -0.5 LSB (LSB = 6.0 V / 2048) in two conversions after the dropped one, and takes one decision on each. The time runs from CMPCLK rising through half of VDD to the deciding output rising through half of VDD, and the figure is the larger of the two. A decision of the wrong sense, or none while CMPCLK is high, prints no time, so the row fails. The bench prints the held differential just before each decision, which shows that the switches' charge injection leaves the overdrive at 0.4998 LSB to 0.4999 LSB.

The hand calculation is C·swing/(Itail/2) + τ·ln(VDD/(gain·0.5 LSB)) with the integration capacitance, swing, tail current, latch time constant and gm/Id of the sizes table. The table gives C and τ at their worst corner only, so the calculation is slow at tt and ff. The bench also comes out faster because the tail mirror's output fingers sit at a higher VDS than its diode and carry about 11% more than six times IBIAS. Our own row decision_model holds the ratio between 0.67 and 1.5, which a factor of 2 in either the bench or the table would break.

These decisions need care in ngspice. They rest on a few hundred microvolts between nodes near 1.65 V, and ngspice's Newton tolerance is reltol times the node voltage. With the configuration's reltol=1e-4 and steps of up to 5 ns, both decisions at ff came out the wrong way, and with steps of up to 20 ns the same happened at tt. Steps of at most 2 ns with reltol=1e-4 gave decisions of the right sense at all three corners, 139.2 ns to 139.3 ns at tt, 141.5 ns to 141.7 ns at ss and 120.2 ns at ff. The benches now run with reltol=1e-5 and steps of at most 10 ns, which give the figures above within 0.3 ns of those.

## Kickback

The kickback bench takes two decisions on each held input, at +0.5 LSB, at -0.5 LSB, at +3.0 V and at -3.0 V. Its figure is the larger of the peak differential top-plate disturbance during a decision at ±0.5 LSB, read over the whole comparator cycle, and the change of the held differential between the two decisions at full scale.

The error left at the next decision is small, 0.0065 LSB to 0.052 LSB. The peak is not. When the latch has regenerated, the pull-down of the winning side empties its integration node in well under a nanosecond, and the pair's gate-drain capacitance pulls about 2 mV off that side's top plate. The big groups' bottom plates hang on switches of several kilohms and can't follow such an edge, so for that nanosecond the top plate is a fraction of Ct. In an earlier run at tt, with reltol=1e-4 and steps of at most 5 ns, the P plate dipped by 2.4 mV and the disturbance peaked at 0.79 LSB less than 1 ns after OUTP crossed half of VDD, and it had settled within about 2 ns. The same run with Gear integration peaked at 0.74 LSB, so the spike is not trapezoidal ringing. The decision in flight is already taken by then, and the conversion only sees what is left at the next decision. The row counts the peak all the same, so it fails on the schematic at every corner, and the miss stands in signoff/pending. A slower pull-down, or a cascode between the pair and the integration nodes, would keep the edge off the plates, and we make that change before the comparator is laid out.

The sizes table's Q/(Cu·VREF), 0.072 LSB for one side's full drain swing, assumes that the charge spreads over the whole of Ct. The measured peak is ten times that, so our own row kickback_model fails for the same reason and is listed too.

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

Each figure comes from `signoff sim signoff/sar_front.toml noise --schematic` on the commit that brings the bench into signoff's runs, which ran the three corners side by side.

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| noise.noise_uvrms, S-curve σ | max 250 uV | 140.3 | 185.8 | 122.6 |
| noise.centre_uv | | -19.8 | -26.2 | 8.5 |
| noise.model_uvrms, integrated .noise | | 130.6 | 176.7 | 103.0 |
| noise.model_ratio | 0.67 to 1.5 | 1.07 | 1.05 | 1.19 |
| noise.psd_error_pct, worst band of both sources | max 10% | 1.87 | 1.87 | 1.87 |
| noise.integration_ns, C·swing/Id | | 142.2 | 134.0 | 133.9 |
| noise.pair_current_na, each side | | 282.8 | 282.0 | 296.3 |

The shares of ones at the seven offsets, from -3 to +3 times the predicted σ, were 0, 0, 0.25, 0.67, 0.75, 1 and 1 at tt and ss, and 0, 0, 0.25, 0.67, 0.5, 1 and 1 at ff. One seed draws the same phases at every corner, and the offsets scale with the predicted σ as the sources do, so tt and ss decide alike. A run with 16 decisions at each offset, before we settled on 12, gave 151.9, 205.5 and 122.7 uV, within the scatter that the fit's information predicts.

σ stays under the 250 uV row at every corner. At ss it lies over the plan's budget of about 150 uV, since the sizing's noise equation left out the pair's flicker noise, and that miss stands in signoff/pending.

The psd error comes almost all from the top band. Reading the interpolated waveform every half sample weighs it by cos⁴ where the interpolation gives sinc⁴, about 2% apart at 25 MHz, and the lower bands agree within 0.4%.

The S-curve comes out 1.05 to 1.19 times the integrated .noise. The cross-check takes the pair's gm from the static case, with the drains held at mid-swing, while in the transient the drains fall through the whole swing and the latch adds its own delay to the window. The lines above 25 MHz, which the sources leave out, would take about 3% off the S-curve.

Two parts of the comparator's noise are left out of the S-curve. The kT/C that the reset devices leave on the integration nodes is a sample taken as CMPCLK rises, which a stationary source can't give without steps far below 1 ns, and the sizing estimates it at 22 uV at tt and 36 uV at ss, referred to the input. The latch's own noise is divided by the preamp's gain squared. The S-curve would therefore read a little low, by about 1.5% at ss if the reset noise adds in quadrature.

## Layout

blocks/comparator.tcl draws the comparator with the package's commands, and `make` writes build/gds/comparator.gds from it. The pair is a fie::pair of one finger each in ABAB order with a dummy at each end, the tail mirror a fie::mirror of one diode finger and cmp_tail_ratio output fingers in centroid order, and the clock switch a single finger. Each of the three stands in its own ptap ring from fie::ring, one under the other on the block's vertical axis. The integration capacitors are MIM cells of cmp_cint_side from leaf::cmim, one on each side of the axis. The other devices sit in an NMOS row with a ptap strip and a PMOS row above it with an ntap strip, in slots mirrored about the same axis, and a channel of Metal3 tracks between the rows wires them. The block is 29.2 um by 49.0 um, 1432 um² as signoff's drc reports it.

The dummies of the pair and the mirror have all four terminals on VSS, and the schematic lists them the same way, so they change nothing in a simulation. blocks/comparator.tags names the three rings, one line each with the ringed cell's name and its tap type, ptap or ntap, and `#` starting a comment. `make layout` runs checks/layout on the block with it, which fails when a named cell, wherever it is placed, has no closed tap ring of that type around its box. The fault ring_deleted puts the clock switch in a plain cell in place of its ring and keeps the tag list, and checks/layout must name the missing ring.

### The channel

Each net and its mirror image must see the same neighbours, or the clock edges put different charges on the two sides and the comparator gains an offset. Our first channel gave each net one track across the whole block, in an order that was not symmetric, and the extracted comparator took the +0.5 LSB decision the wrong way at every corner. CLK coupled 1.1 fF into DP against 0.48 fF into DN, and 1.1 fF into LP against 2.05 fF into LN.

The channel now gives each track of the left half to the mirrored net on the right half, so that DP's track on the left is DN's on the right. Only the latch outputs cross the axis, each to the gates of the cross-coupled pair on the other side. They cross on two bridge tracks, which can't lie at one height, so each bridge runs between two CLKB tracks that span both bridges. The clock inverter sits on the axis with CLKB on its left column and the supply on its right, and a Metal2 stub of CLKB over the supply column gives LN the neighbour that LP has. TAIL and TAILM run on Metal4 beside the axis, CLK reaches the clock switch from both sides, and the pair's DA, S and DB buses share one level, so that the integration nodes leave the pair at the same height.

The largest pair of couplings left apart is CLKB into LN and LP, 2.87 fF against 3.00 fF. The others differ by less than 0.08 fF.

### Figures after extraction

signoff's drc, lvs and pex pass on the comparator. We ran the comparator's smoke deck on the schematic and on the extracted netlist, with `signoff sim signoff/sar_front.toml smoke_comparator --schematic` and `signoff sim signoff/sar_front.toml smoke_comparator`, on the commit that mirrors the channel. The deck floats each input on 8 pF and decides at +0.5 LSB and then at -0.5 LSB. The capacitances quoted here come from the extracted netlist of that second run.

| Figure | Netlist | tt | ss | ff |
|---|---|---|---|---|
| tdec_pos_ns, +0.5 LSB | schematic | 142.9 | 146.9 | 122.7 |
| | extracted | 166.5 | 173.7 | 142.0 |
| tdec_neg_ns, -0.5 LSB | schematic | 141.8 | 146.2 | 120.0 |
| | extracted | 164.9 | 172.6 | 138.9 |
| kick_pos_lsb | schematic | 0.063 | 0.062 | 0.066 |
| | extracted | 0.052 | 0.051 | 0.055 |
| iavg_ua | schematic | 0.98 | 1.03 | 0.96 |
| | extracted | 1.24 | 1.29 | 1.21 |

Both netlists give OUTP at +0.5 LSB and OUTN at -0.5 LSB at every corner.

The decision time grows by 16% to 18%. The extraction adds 8.1 fF of wiring to each integration node, 13% on the 62.4 fF of cmp_cint that the sizes table gives, and the integration takes most of the decision time. Each latch output carries another 12.1 fF, a quarter of it to CLKB, which slows the regeneration as well. The extracted time still leaves more than 40% of the decision row's 300 ns at every corner.

The current grows by 26%, since every cycle charges the wiring of the nets that swing. Counting CLKB, the winning latch output, buffer node and output, the full swing of the winning integration node and the partial swing of the other, the extracted wiring comes to about 42 fF. At 3.3 V and the deck's 600 ns cycle that draws 0.23 uA, against the 0.26 uA that the runs add.

The kick reads 17% lower after extraction. The deck's plates are ideal capacitors, so the edge rates of the integration nodes should not matter, and we have not traced the cause.

The mirrored channel leaves a small systematic offset. We ran copies of the smoke deck with the overdrive set to ±100 uV and to ±30 uV, and with reltol=1e-5 in place of the deck's 1e-4. The extracted comparator decided right at ±100 uV at all three corners and at ±30 uV at ff, but gave OUTN at +30 uV at tt and ss. The schematic decided right at ±30 uV at every corner. The offset of the layout therefore lies between 30 uV and 100 uV at tt and ss, under the 140 uV to 186 uV of noise and far under 0.5 LSB. We take the clock inverter on the axis to be its main cause, since its CLKB column stands on one side only.
