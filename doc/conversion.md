# Conversion

This document follows the converter's behaviour at transistor level, where the whole of sar_front takes part in a conversion. It is to cover the carries, the power and the comparator's offset, and so far it holds only the offset.

## Offset over mismatch

The comparator's offset adds to every decision of a conversion, so it moves every transition of the converter by the same amount and shifts both ends of the input range. We measure it on the schematic of sar_front with the kit's mismatch, since the pair's threshold mismatch is far larger than the systematic offset of the layout (see Comparator, Figures after extraction).

### The bench

The offset bench drives sar_front from its pins as the decision bench does. Every DAC group is parked at VCM, the top plates hold what the bootstrapped switches sampled, and each plate has its 1 Tohm bleeder to VCM. The deck runs with reltol=1e-5, steps of at most 10 ns and `option noopiter`, for the reasons given in Comparator, Decision time. Each conversion is the decision bench's short form, a hold phase of 300 ns and then 500 ns of track, 200 ns of settling and one decision.

The bench takes nine conversions in one transient and bisects on the differential input. The first conversion holds 0 V. After each decision the input steps down if OUTP won and up if OUTN won, by 32 mV after the first decision and half as much after each one that follows. A behavioural integrator in the bench makes the step during a 50 ns window near the end of CMPCLK's high phase, long after the decision, and the sampling switches then track the new level in the next conversion. The search covers ±64 mV, which is seven times the σ that we expect from the pair, and its last bracket is 250 uV wide at the source.

The post script, benches/offset.tcl, reads the held differential of the top plates 5 ns before each rise of CMPCLK and the output that won that decision. The offset is the held differential at which the decision flips from OUTN to OUTP. It takes the midpoint between the largest held differential that gave OUTN and the smallest that gave OUTP, and prints it as offset_uv and offset_lsb, with the bracket's width as resolution_uv. A positive offset means the comparator needs a positive differential, VTOP_P above VTOP_N, before it gives OUTP. The script fails when it finds other than nine decisions, a decision of neither output, the same output at every step, which puts the offset outside the search range, or an OUTN above an OUTP.

The first version of the bench ran each step as a transient of its own, with alterparam and reset in between. Each step then needed its own operating point, about 20 s whenever a sample fell back to ngspice's transient operating point, which most samples do. It also gave offsets of -19.6 mV and -36.1 mV on the first two samples, where the deck that the bench uses gives -7.1 mV and +7.4 mV. We printed the pair's delvto with ngspice's `show`, -5.15 mV on INP and +3.03 mV on INN in the first sample and +3.53 mV and -2.04 mV in the second. In the second sample the same command after alterparam and reset printed the same values, and `show all` listed every device unchanged. The threshold differences of -8.2 mV and +5.6 mV agree with the single transient and not with the steps after reset. We did not find out what the reset changed.

tests/tcl/offset.tcl checks the reading of decisions, the bracket and the count of decisions on synthetic waveforms. tests/tcl/offset_summary.tcl checks the summary script, benches/offset_summary.tcl, which reads offset_uv from the post log of each sample's run folder and prints the count, mean, σ and the offset of largest magnitude. A sample whose post log is missing, or holds no offset_uv, two of them or one that is not a number, counts as failed. The script prints the figures of the other samples and then fails, naming each failed sample.

### Running it

    taskset -c 0,1,2,3 signoff sim signoff/sar_front.toml offset --schematic --corner tt --samples 40 -j 4
    tclsh benches/offset_summary.tcl build/signoff/sar_front.sim.offset/spec/offset 40

signoff draws the mismatch of every device in sar_front for each sample with a fixed seed. The bench is a study outside CI, and no row names it.

### Figures

The figures come from the two commands above on the schematic at tt. Three of the 40 samples gave no offset. Sample 18 found no operating point, as gmin stepping, source stepping and the transient operating point all failed, and samples 24 and 25 stopped in the transient at 10.3 us and 2.4 us with a time step too small at the node IBIAS. The summary prints its figures over the other 37 samples and then fails on those three, and the table counts only the 37.

| Figure | Value | LSB |
|---|---|---|
| Samples with an offset | 37 of 40 | |
| Mean | -2.24 mV | -0.76 |
| σ | 11.97 mV | 4.09 |
| Largest magnitude, sample 32 | -33.86 mV | -11.56 |
| Bracket width of the last step | 245 uV to 255 uV | 0.08 |
| Pelgrom's σ(ΔVT), below | 9.04 mV | 3.08 |

The offset is known to within half the bracket, about 0.13 mV or 0.04 LSB, which is far below its spread. The run took 28.3 minutes of wall time on four cores that another simulation shared, 84.7 core-minutes of CPU time, or about 2.1 core-minutes a sample. Of that, 34 of the 40 samples spent about 20 s in ngspice's transient operating point after gmin and source stepping failed.

### Pelgrom's law by hand

The kit applies threshold mismatch to each sg13_hv_nmos as delvto, drawn with σ = sg13g2_hv_nmos_delvto_mm / sqrt(m·W·L), where sg13g2_hv_nmos_delvto_mm is 7 mV·um and W·L is in um². This is the σ of one device. Each side of the pair is one device of W = 2 um, two fingers of 1.0 um, and L = 0.6 um, so W·L = 1.2 um².

| Step | Value |
|---|---|
| σ(VT) of one pair device, 7 mV·um / sqrt(1.2 um²) | 6.39 mV |
| AVT of the difference, sqrt(2) · 7 mV·um | 9.90 mV·um |
| σ(ΔVT) = AVT / sqrt(W·L) | 9.04 mV |
| σ(ΔVT) in LSB of 6.0 V / 2048 = 2.93 mV | 3.08 LSB |

The kit also varies the current factor, factuo with 0.5%·um, which gives σ(Δβ/β) = 0.65% for the pair. The pair runs at gm/Id = 28.2 /V at tt (cmp_gm_id_tt in the sizes table), so this refers to the input as 0.65% / 28.2 /V = 0.23 mV and adds under 0.01 mV to σ in quadrature. The latch's PMOS come after the preamp, whose gain of about 14 at the moment the latch fires (Comparator, Kickback) divides their mismatch, so the pair's threshold sets the offset.

Over 40 samples, the measured σ of a population whose true σ is 9.04 mV falls between 7.0 and 11.0 mV in 95% of cases (a χ² of 39 degrees of freedom), and the mean lies within ±2.9 mV of zero, twice 9.04 mV / sqrt(40).

The measured σ of 11.97 mV is 1.32 times Pelgrom's figure and lies above that band. The draws explain it. We printed the pair's delvto in all 40 samples with ngspice's `show`, on each sample's own run.sp with its control block replaced, and the difference VT(INP) - VT(INN) has a σ of 11.14 mV over the 40 samples and 11.45 mV over the 37, against the formula's 9.04 mV. The two devices' own σ come out at 7.47 mV and 6.58 mV against 6.39 mV. The offset each sample measured minus its pair's threshold difference has a mean of 0.19 mV and a σ of 1.12 mV, and lies between -2.1 mV and +3.0 mV. So the bench reads the pair's threshold difference to about a millivolt, and the σ of this set of 40 seeds is simply high. The mean of -2.24 mV is 1.1 standard errors from zero at the measured σ, and the schematic's systematic offset, about 0.2 mV by the same comparison, is too small to show in it. The three failed samples have threshold differences of -5.5, +4.5 and +5.7 mV, so leaving them out raises σ a little and does not hide a large offset.

### Headroom at the ends of the range

The offset moves every transition of the converter by the same amount. With the sign convention above, a negative offset makes the converter read the input as that much higher, so an input of +3.0 V converts as +3.0 V plus the offset's magnitude and the top end loses that much of its headroom, while the bottom end gains it. A positive offset does the opposite.

The largest offset of the 37 samples, -33.86 mV in sample 32, takes 11.56 LSB, or 11.6 codes of 2.93 mV, off the headroom at +3.0 V. Three times the measured σ is 35.9 mV, or 12.3 LSB, and three times Pelgrom's σ is 27.1 mV, or 9.3 LSB. The full_scale_headroom row asks for at least one code left at each end when the converter takes ±2.99 V, so the DAC's range must reach past ±3.0 V by about 12 codes more than the conversion alone needs. The carry bench, which is to measure that headroom at transistor level, is not written yet, and its figure should be read against these 12 codes.
