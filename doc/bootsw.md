# Bootstrapped switch

blocks/bootsw.tcl draws one bootstrapped switch from the sizes table, and `make build/gds/bootsw.gds` writes build/gds/bootsw.gds from it. Its schematic is netlist/bootsw.spice, and Sizing of sar_front explains the sizes in its section on the bootstrapped switch. All devices are the 1.0/0.6 um finger leaves.

## Layout

The switch's gate drive comes from the charge that the bootstrap capacitor shares with GATE and PLATE at the start of track, and every femtofarad of wiring on those two nets takes a share of it. So the layout is built around keeping GATE and PLATE short.

The core cell, bs_switch, holds every device that touches GATE or PLATE in one ptap ring. The switch row at the bottom has XMinput at its left end and XMswitch's twelve fingers after it, the two sharing a VIN column, and the gates of all thirteen fingers are joined by a Metal1 strap over their contacts. That strap is GATE's only wire. XMdischarge stands over the left end of the strap with its drains dropping straight onto it on Metal1, and the plate well stands over the middle, with the gates of XMcharge and the drain of XMconnect dropping onto the strap the same way. XMinput's source climbs past the strap's left end into XMdischarge's first column, which is BOTTOM. CONTROL and BOTTOM leave on Metal2 buses over XMdischarge and rise on Metal4 from the gap between XMdischarge and the plate well.

The plate well is tied by a row of ntap tiles above its three fingers rather than by a ring. The well is PLATE, so its junction to the substrate is a stray on the plate that the extraction doesn't show, and it is kept as small as its devices allow. The bootstrap capacitor stands over the well, and its top plate comes down on TopMetal1 onto the well's tie. Its bottom plate reaches BOTTOM on Metal5 at its right.

The bottom reset device, XMbottom, has a ring of its own on the core's top band. The sample-phase inverters and the NAND stand in an NMOS row and a PMOS row with a channel of Metal3 tracks between them, as in the comparator, one finger of each row to a slot. The six capacitors of the sample phases stand in two rows over the PMOS row. Their top plates come down to the channel on Metal4, and their bottom plates reach VSS down a Metal5 lane at the left edge. blocks/bootsw.tags names the two rings, and `make layout` checks that both are closed.

| Port | Layer | Where |
|---|---|---|
| VIN | Metal2 | left edge, from the switch's VIN bus under its row |
| VOUT | Metal2 | right edge, from the switch's VOUT bus under its row |
| SAMPLE | Metal3 | left end of its channel track |
| VDD | Metal1 | ntap strip of the PMOS row |
| VSS | Metal1 | ptap strip of the NMOS row |

VIN and VOUT leave at opposite edges, since VIN will meet the input pin of sar_front and VOUT the DAC's top plate. The block covers 2632 um² as signoff's lvs reports it, most of it the logic and its capacitors.

The capacitor cells are leaf::cmim cells drawn at bs_cb_side, bs_edge_side and bs_late_side from the sizes table, as the comparator draws its integration capacitors, so a change to the table reaches the schematic and the layout together. leaf::cmim puts the MIM's lower edges on the grid and its upper edges a whole side further. Before, it centred the MIM on the origin, and a side of an odd number of 5 nm steps came out a step wider, as a plate of 3.225 um, half of an earlier bs_cb_side, did at 3.23 um. The cells of the sizes that were drawn before come out the same.

## Sign-off

Each result comes from `signoff run signoff/sar_front.toml --only drc,lvs,pex`, and the times from the same run on a copy of the configuration that lists bootsw alone, on two cores.

| Check | Result | Time |
|---|---|---|
| Build, `make build/gds/bootsw.gds` with the leaf cells built already | the block and its cells | 0.8 s |
| DRC, kit's full deck without density | no violation | 6 s |
| LVS with pins and sizes | 31 devices and 5 ports match | under 1 s |
| PEX | 123.2 fF of wiring | under 1 s |
| Our own ring check, `make layout` | both rings closed | 0.14 s |

With the fault quarter_cb applied in a copy of the project, which draws the plate at 3.675 um and leaves a quarter of its area, the block still builds, and DRC, LVS and PEX still pass on it in the same run. The block then covers 2508 um².

## Extracted strays on GATE and PLATE

benches/strays.tcl reads a cell of an extracted netlist and prints each named net's capacitance to every other net and to ground in fF. Each figure below comes from

    signoff extract signoff/sar_front.toml bootsw
    tclsh benches/strays.tcl build/extracted/bootsw.spice bootsw GATE PLATE

which give the same figures as signoff's pex netlist. The netlist has no capacitor to ground, since the substrate is VSS.

| Other net | GATE (fF) | PLATE (fF) |
|---|---|---|
| VSS | 2.579 | 1.532 |
| PLATE | 0.732 | |
| GATE | | 0.732 |
| VIN | 0.588 | 0.032 |
| CONTROL | 0.461 | 0.281 |
| VOUT | 0.425 | 0.005 |
| BOTTOM | 0.406 | 0.971 |
| REFILL | 0.083 | 0.476 |
| LATE | 0.005 | 0.043 |
| REFILLB, STACK, SAMPLE, TRACK | | 0.018 together |
| Total | 5.279 | 4.091 |

GATE and PLATE meet in track, so the charge between them stays with them, and PLATE to BOTTOM sits in parallel with the bootstrap capacitor. The rest, 4.55 fF on GATE and 2.39 fF on PLATE, takes charge from the plate. Most of GATE's share comes from the switch row itself, its thirteen poly gate ends, their contact pads and the strap over the substrate, and its contact columns beside the gates for VIN and VOUT. Much of PLATE's share to VSS is the fringe of the bootstrap capacitor's own top plate.

These two figures go back into the sizing as bs_gate_wiring and bs_plate_wiring, and Sizing of sar_front explains how they enter Cpar. The first layout had a plate of 6.45 um, which the sizing chose without wiring, and gave 4.55 fF and 2.26 fF. With them the sizing asked for a plate of 7.35 um, the table above comes from that layout, and the sizing run again on its figures kept 7.35 um.

A first draft with each group in a ring of its own and every gate on a Metal2 bus gave GATE 7.4 fF besides PLATE in the same signoff run, 4.2 fF of it to VSS and 1.9 fF to CONTROL, where the two nets' buses ran side by side. Joining the gates on the strap, putting XMinput in the switch row and letting XMdischarge and the plate well drop onto the strap took it to 4.55 fF.

With the quarter plate of the fault, GATE's couplings stay within 0.002 fF, and PLATE's fall to 1.031 fF to VSS and 0.664 fF to BOTTOM, 3.258 fF in total.

## THD of the held sample

The THD row reads what the sampling network holds, before any decision. The thd bench drives sar_front with a full-scale sine near Nyquist, parks every DAC group at VCM with EN low, holds CMPCLK low, and reads the held differential top plate (xdut.vtop_p less xdut.vtop_n) 150 ns after each fall of SAMPLE. The DFT of those held values gives harmonics 2 to 9 against the tone. The bench is a signoff command, benches/thd.tcl, and the DFT lives in benches/spectrum.tcl.

### The bench

| Quantity | Value |
|---|---|
| Input | 1.5 V amplitude on each side around VCM, in opposite phase, 6.0 Vpp differential |
| Samples | 32 at bin 15, so the tone sits at 15/32 of fs, 46.875 kHz |
| Harmonic bins | 2, 3, 4, 5, 6, 7, 8, 9 fold onto bins 2, 13, 4, 11, 6, 9, 8, 7 |
| SAMPLE | a period of 10 us, high for t_track of 2 us, 2 ns edges |
| Read | t_hold_read, 150 ns after SAMPLE's fall at mid-edge |
| First hold | 1 us, no dropped conversion |
| Tolerance | the configuration's reltol=1e-4, gmin stepping for the operating point |

The bench picks the largest bin below half the count that shares no factor with it and whose harmonics fold onto bins of their own, away from DC, the tone and Nyquist. That is 15 of 32, 31 of 64 and 127 of 256. 18 samples are too few for any bin, and 19 are the fewest that work.

The bootstrap capacitor fills only in hold. The operating point is taken with SAMPLE low, so the capacitor is already full at the start, and the bench reads every conversion after a first hold of 1 us. A run that drops one conversion after that hold gives the same figure within 0.13 dB (see Checks of the method). The 32 conversions run as two parts of 16 side by side, each from its own first hold, with the input's phase and the noise windows of its place in the whole record. Each ngspice run has a folder of its own inside the run folder. The two runs cost about as much as one, and on two cores they finish in half the time.

The bench writes the held values to thd_samples.txt in its run folder, one line a sample with its read time.

### kT/C sources

The kit's transient models carry no noise, so the bench injects the sampling network's kT/C noise with a source of its own on each side, as the noise bench does for the comparator.

The static case is sar_front in track with both inputs at VCM and each switch's gate held at the drive it has in track. bootsw alone on Ct gives that drive, 2.15 V at tt, and the time from SAMPLE's fall to the switch's conductance falling through half, which is the switch's opening. .noise of the static case takes as its output the charge of the DAC's units over Ct, the top plate less the bottom plates weighted by their units. That is the quantity that stays on the top plate when the switch opens, once the bottom plates settle back to VCM. Its input is a current probe across the switch.

The switch gives only about 30% of the held variance. The DAC's VCM switches, in series with the units, give the rest. The source of each side therefore stands for the whole network. It is a current across the switch with the density of .noise's input-referred noise, the network's total over the transfer from the probe to the held quantity, so that the held quantity's density is the .noise total at every frequency. The source is a sum of lines every 1/(N·2 ns) up to 125 MHz with the .noise amplitudes and phases from the run's seed, built by the noise bench's waveform procedure.

A source that ran over the whole record would force steps of a fraction of a nanosecond everywhere. The held sample only remembers the last few time constants of the top-plate network, so each sample's source runs in a window that ends as its switch opens and is zero elsewhere. The window lasts three time constants of the held density, taken from its corner, and at least 40 ns. The opening comes from the bootsw run at 0.15, 1.65 and 3.15 V, interpolated to the input at each sample. Each window takes its own piece of one record, and each of its samples is a PWL breakpoint, so the steps stay short there and nowhere else.

The check runs both sources in the static case over a record of 512 steps after a lead-in of 64, and holds the density of each held quantity against the .noise total in four bands from 1 to 120 MHz. This is our own row thd_source_psd, at most 10%. The same record's rms is the held noise, which we compare with the .noise total over the lines that the record carries and with kT/Ct.

The kit gives a fully-on device negative thermal noise in some cases. For sg13_hv_nmos in track we read the switch's channel noise at the lowest frequency against 4kT·gds from the operating point, and it comes out 1.009, 1.011 and 1.007 times that at tt, ss and ff, with no negative or missing contribution.

| Figure | tt | ss | ff |
|---|---|---|---|
| thd.ktc_model_uvrms, √(kT/Ct) with Ct = cdac_ct | 18.71 | 21.55 | 16.49 |
| thd.ktc_uvrms, .noise of the held quantity, 1 kHz to 10 GHz | 19.07 | 21.01 | 17.65 |
| thd.ktc_switch_uvrms, the switch's share of it | 9.98 | 10.79 | 9.59 |
| thd.ktc_band_uvrms, .noise over the check record's lines | 17.95 | 19.91 | 16.27 |
| thd.held_uvrms, the check in the transient | 17.93 | 19.90 | 16.24 |
| thd.psd_error_pct, worst band of both sides | 1.79 | 1.81 | 1.75 |
| thd.tau_ns, from the held density's corner | 14.8 | 26.4 | 8.5 |
| thd.window_ns | 46 | 80 | 40 |
| thd.drive_v, gate drive in track at VCM | 2.152 | 2.230 | 2.022 |
| thd.open_mid_ns, opening after SAMPLE's fall at VCM | 4.33 | 6.47 | 3.06 |

The figures come from `signoff sim signoff/sar_front.toml thd --schematic -j 2`. The noise figures are in uVrms on each side.

The hand calculation takes Ct as cdac_ct, 11.84 pF, with the 3% of parasitic that the schematic does not have. The .noise total comes out 2% over it at tt, and the capacitor corners move Ct the other way at ss and ff, which the model leaves at typical. The transient's held noise matches .noise over the same lines within 0.2%. It lies 5% to 8% under the .noise total, because the lines stop at 125 MHz and start at 0.98 MHz, and 1% to 8% under kT/Ct. The psd error comes almost all from the top band, 50 to 120 MHz, and the lower bands agree within 0.3%.

### Results on the schematic

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| thd.thd_dbc | max -68 dBc | -89.60 | -88.85 | -89.19 |
| thd.h2_dbc | | -118.2 | -109.3 | -119.5 |
| thd.h3_dbc | | -90.4 | -90.7 | -90.1 |
| thd.h4_dbc | | -115.5 | -109.1 | -113.2 |
| thd.h5_dbc | | -99.4 | -96.1 | -97.3 |
| thd.h6_dbc | | -116.9 | -114.2 | -113.7 |
| thd.h7_dbc | | -110.6 | -103.6 | -113.4 |
| thd.h8_dbc | | -110.0 | -102.6 | -109.2 |
| thd.h9_dbc | | -102.5 | -100.9 | -106.1 |
| thd.fundamental_v, differential | | 2.9992 | 2.9992 | 2.9992 |
| thd.shut_inputs | | 0 | 0 | 0 |
| sizing's held-sample model | | -83.3 | -80.3 | -85.5 |

The figures come from `signoff sim signoff/sar_front.toml thd --schematic -j 2` on the commit that adds the bench, and the sizing's from sizing/sar_front.sizes. The held sample lies 9 dB inside the plan's budget of -80 dBc at every corner and 21 dB inside the row, and 4 to 9 dB under what the sizing's model predicts. The third harmonic leads, as the differential sample cancels most of the even ones. The held noise of 18 uV a side at tt, 25 uV on the differential, puts about -110 dBc into each bin, from 4σ²/(N·A²) with N = 32 and A = 3 V.

thd.shut_inputs counts the inputs of the drive deck, 0.15, 1.65 and 3.15 V, at which the switch's conductance in track stays under Ct over the track time, so that its time constant on Ct outlasts the track phase. Such a switch does not track, and its noise window then ends at SAMPLE's fall. It is zero for the design and comes up with a bootstrap capacitor far too small (The quarter-Cb fault).

### Checks of the method

Each case below ran at tt with `signoff sim benches/thd_study.toml CASE --schematic --corner tt`, where benches/thd_study.toml adds the three cases to the configuration.

| Case | thd.thd_dbc at tt | Against the bench |
|---|---|---|
| the bench, 32 samples at bin 15 | -89.60 | |
| thd64, the plan's 64 samples at bin 31 | -89.28 | 0.32 dB |
| thd_reltol, reltol=1e-5 | -89.55 | 0.05 dB |
| thd_dropped, one conversion dropped after the first hold | -89.73 | 0.13 dB |
| ngspice's fourier of the bench's held values | -89.60 | under 0.0001 dB |

The 32 samples give the 64-sample figure within 1 dB at a little over half the cost, so the short form takes 32. With reltol=1e-5 the held values moved by 6.7 uV rms and 13.9 uV at most, under the kT/C noise of about 25 uV on the differential, so the bench keeps the configuration's 1e-4. The windows' short steps before each fall help here, since they bring the simulator into the switch's opening at steps of a fraction of a nanosecond. A conversion dropped after the first hold moves the figure by 0.13 dB, so the operating point's full capacitor stands in for the dropped conversion.

The fourier cross-check is benches/thd_fourier.tcl, run on a run folder's samples as `tclsh benches/thd_fourier.tcl build/signoff/sar_front.sim.thd/spec/thd/tt/thd_samples.txt`. It moves sample n to (15·n) mod 32, which puts the tone at harmonic 1 and harmonic h at h, writes the reordered record as one period of a PWL source, and runs ngspice's fourier at that period with 10 harmonics on a grid of 64 points a sample. Linear interpolation weighs harmonic h by about sinc²(πh/32), 0.77 for the ninth, and the script takes each harmonic back through that weight. ngspice's own THD line leaves the weights out and reads a little low.

tests/tcl/spectrum.tcl checks the DFT itself. A synthetic held sine with a -70 dBc third harmonic comes out at -70.00 dBc in 32 and in 64 samples, records with every harmonic at its own level come out within 0.01 dB, and records 0.1 dB inside and outside the row's limit read on their own side of it. A tone in the wrong bin, or any line at least as large as the tone, reads at 0 dBc or more, which fails the row, and a short record, a sample that is not a number and harmonics that fold onto each other or onto DC, the tone or Nyquist stop the bench. The DFT is tcllib's math::fourier, and the sizing's held-sample model uses the same procedure. tests/tcl/thd.tcl checks the bin choice, the schedule, the read of held values, the samples file, the windows and their pieces, the held quantity's weights from a small netlist, the kT/C model, the band errors and the fourier script, which must give a synthetic held sine with a -70 dBc third harmonic as -70.00 dBc and a record with every harmonic at its own level within 0.01 dB.

### Run time

`/usr/bin/time taskset -c 2,3 signoff sim signoff/sar_front.toml thd --schematic -j 2` took 250.3 s of wall time and 498.5 s of CPU for the three corners on the commit that adds the bench, 8.3 core-minutes either way. Each corner runs the bootsw deck and .noise one after the other, then the source check and the two parts of the record side by side, so each corner keeps up to three ngspice runs going. The plan gives the bench 12 core-minutes on the extracted sar_front, about 9 on the schematic.

### The extracted switch

To see what the layout does to the held sample, we ran the bench's command again in copies of the schematic run's folders, with the extracted bootsw of `signoff extract signoff/sar_front.toml bootsw` in place of the schematic's subcircuit in the netlist, and the same header and seed. The extracted netlist draws the switch as twelve devices, so the bench read the switch's conductance and its own noise from one of them, which leaves thd.ktc_switch_uvrms at one finger's share. The command was `tclsh` on a three-line script that sources benches/thd.tcl, names that device in the bench's layout and calls thd::main, with the run folder, corner, temperature, header and netlist set as signoff sets them.

| Figure at tt | Schematic | Extracted bootsw |
|---|---|---|
| thd.thd_dbc | -89.60 | -91.92 |
| thd.h3_dbc | -90.4 | -93.1 |
| thd.h5_dbc | -99.4 | -100.0 |
| thd.drive_v, at VCM | 2.152 | 2.096 |
| thd.open_low_ns, thd.open_high_ns, opening at 0.15 V and 3.15 V | 4.18, 4.88 | 4.58, 5.45 |
| thd.held_uvrms | 17.93 | 17.94 |
| thd.psd_error_pct | 1.79 | 1.79 |

The wiring takes 56 mV off the gate drive at VCM, and the switch opens 0.4 ns to 0.6 ns later. The held sample still comes out 2.3 dB better than the schematic's. We have not traced where those 2.3 dB come from, and we don't count on them.

At ss and ff the static case's operating point did not converge with the extracted switch. Every gmin and source stepping method failed, and ngspice's transient operating point still ran after 14 minutes at ss and 6 minutes at ff, when we stopped both. So the extracted switch's THD is measured at tt only. The same static case converges directly on the schematic at every corner.

## The quarter-Cb fault

The fault quarter_cb draws the bootstrap capacitor at half its side, 3.675 um, a quarter of its area, in the sizes table, and signoff renders the switch's schematic and draws its layout again from the patched table. The sizing's held-sample model predicts +8.8, -2.4 and +3.7 dBc for it at tt, ss and ff. We ran the bench on the patched schematic in a copy of the project, with `signoff sim signoff/sar_front.toml thd --schematic`.

| Figure | tt | ss | ff |
|---|---|---|---|
| thd.thd_dbc | -22.8 | -23.6 | -22.6 |
| thd.h3_dbc | -24.3 | -24.3 | -25.9 |
| thd.fundamental_v | 2.421 | 2.669 | 2.152 |
| thd.drive_v, at VCM | 1.071 | 1.134 | 0.920 |
| thd.shut_inputs | 1 | 1 | 1 |

With a quarter of the plate the gate drive at VCM falls to about 1 V. At the top of the input range the switch's conductance in track stays under Ct over the track time at every corner, so it can't track there, and at ff its gate stays 0.32 V under the input, so it does not conduct at all. The third harmonic comes up to -24 dBc, and the fault fails the row by 45 dB at every corner. The bench reads 21 to 32 dB under the model's figures, and both fail the row by far.

In a first run of the patched bench the command stopped at ff, since the switch at 3.15 V never conducted and so never opened, while at tt and ss it gave the same thd_dbc as the table. The bench now counts such an input in thd.shut_inputs and ends its noise windows at SAMPLE's fall, and the row reads the held samples as they come.

## Device voltages at the start of track

The switch's smoke deck prints the largest VGS, VGD and VDS that any of its devices sees over three conversions. The plan's review placed the largest at the start of a track phase, where the rising REFILLB edge kicks REFILL and LATE above VDD while GATE is still at VSS. We ran the deck on the schematic and on the extracted block, with `signoff sim signoff/sar_front.toml smoke_bootsw --schematic` and `signoff sim signoff/sar_front.toml smoke_bootsw`, on the commit that lays out the switch.

| Figure (V) | Netlist | tt | ss | ff |
|---|---|---|---|---|
| vgs_max | schematic | 3.341 | 3.334 | 3.348 |
| | extracted | 3.355 | 3.346 | 3.362 |
| vgd_max | schematic | 3.336 | 3.332 | 3.342 |
| | extracted | 3.346 | 3.338 | 3.353 |
| vgs_switch_high, gate drive at 3.15 V in | schematic | 2.151 | 2.225 | 2.051 |
| | extracted | 2.089 | 2.164 | 1.990 |

The layout raises the peaks by 10 mV to 14 mV, so they stay above the 3.3 V rating at every corner. The repair belongs with the voltage check. The wiring on GATE and PLATE takes about 60 mV off the gate drive at the top of the range.
