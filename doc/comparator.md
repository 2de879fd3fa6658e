# Comparator

The comparator of sar_front is a two-stage dynamic comparator. While CMPCLK is low, the reset devices hold both integration nodes DP and DN at VDD and the latch outputs at VSS. When CMPCLK rises, the tail mirror's current flows through the input pair, and DP and DN fall at rates that differ by the pair's gm times the differential top plate. Once an integration node has fallen by about a PMOS threshold, the latch input PMOS on that side start to conduct and the latch regenerates. The side whose top plate is higher wins, so a positive differential gives OUTP high. The sizes come from sizing/comparator.tcl and are explained in doc/sizing.md.

Three benches hold the comparator to its rows inside sar_front. They drive sar_front from its pins with every group parked at VCM (EN low), so that the plates hold what the bootstrapped switches sampled. Each opens with a hold phase and drops its first conversion, since the bootstrap capacitor must fill first. signoff runs the decision and kickback benches on the schematic at tt, ss and ff. The noise bench is written but too slow for CI so far, as its section explains.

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

1. A static case of sar_front with CMPCLK high, the top plates held at VCM, the integration nodes held half a swing under VDD and the tail held at its own operating point. Each pair device's drain noise then flows whole into the sense of its own drain, and .noise gives its density from 1 kHz to 100 MHz.
2. Each device's density is fitted as white plus 1/f between 1 kHz and 10 MHz and becomes a trnoise source with a step of 10 ns, placed as a current from that device's drain to the tail. The flicker corner of these thick-oxide devices lies near 2 MHz at the pair's 0.28 uA, inside the integration band, so the 1/f part matters. At tt, 1 MHz, one pair device's drain noise is 0.33 pA per root Hz in .noise, of which the flicker part is 0.17.
3. The sources are checked. In the static case, with drains and tail held, each drain's sense must carry its own source's current and nothing of the other's. A transient of the sources alone, 262144 steps long, then gives their densities by Welch's method, which must match the .noise contributions in three bands from 0.2 MHz to 10 MHz within 10%. This is our own row trnoise_psd.
4. The S-curve. After the hold phase and a dropped block at the first offset, each of seven offsets from -3σ to +3σ is sampled once and decided on 40 times, in a shuffled order so that a slow drift does not line up with the offsets. The offsets come from the predicted σ of step 5. The comparator runs a cycle of 300 ns here, 200 ns to decide and 100 ns to reset, since only the integration of about 140 ns sets the noise. A maximum-likelihood probit fit of all 280 decisions against the held differential that each saw gives σ, with the centre fitted too.
5. The cross-check integrates each device's input-referred .noise density through the integrator's window sinc²(f·T), with T = C·swing/Id, from one over the run's length up. Our own row noise_model holds the S-curve σ within 0.67 to 1.5 of it.

The bench is not part of signoff's runs yet, for two reasons. First, its S-curve is too slow. The small differentials need reltol=1e-5, and then each decision in sar_front costs about 270 steps at about 25 ms each. A run at tt of the 280 decisions did not end within signoff's 30 minutes, which for three corners is more than CI has. Second, this ngspice draws new trnoise samples on every run whatever the seed, so no figure of the bench would repeat. The sources have to become seeded waveforms of our own, and the S-curve has to become cheaper, before the bench joins CI. Until then it runs by hand as `signoff sim signoff/sar_front.toml noise_scurve --schematic --corner tt`, and the noise rows stay open in signoff/pending. tests/tcl/benches.tcl checks trnoise's white and 1/f scaling in a transient of its own, and tests/tcl/measure.tcl checks the probit fit on synthetic decisions of known σ.

One hand run at tt, `signoff sim signoff/sar_front.toml noise --schematic --corner tt` with the bench under its row's name on the commit that adds it, took 65 minutes while CI shared the machine. Its figures are below, and another run would give other ones.

| Figure | tt |
|---|---|
| noise.noise_uvrms, S-curve σ | 172.1 |
| noise.centre_uv | 20.9 |
| noise.model_uvrms, integrated .noise | 132.3 |
| noise.model_ratio | 1.30 |
| noise.psd_error_pct, worst band of both sources | 3.2 |
| noise.integration_ns, C·swing/Id | 142.2 |
| noise.pair_current_na, each side | 282.8 |

The shares of ones at the seven offsets from -400 uV to +400 uV were 0, 0, 0.4, 0.3, 0.65, 0.975 and 1. σ lies under the 250 uV row but over the plan's budget of 150 uV, since the sizing left out the pair's flicker noise.

Two parts of the comparator's noise are left out even then. The kT/C that the reset devices leave on the integration nodes is a sample taken as CMPCLK rises, which a stationary source can't give without steps far below 1 ns, and the sizing estimates it at 22 uV at tt and 36 uV at ss, referred to the input. The latch's own noise is divided by the preamp's gain squared. The S-curve would therefore read a little low, by about 3% at ss if the reset noise adds in quadrature.
