Design review
=============

The plan of sar_front had one review before any design work. Each finding
below names the case that failed, what we changed in the plan, and the test
or run that now covers it. Where that part does not exist yet, the entry says
"not built yet" and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The dropped-unit fault edited the one size table that the decoder
       read too, so an array of 511 units was decoded with 511 and stayed
       exactly linear. The fault went uncaught.
     - The SAR logic model keeps the nominal weights as its own constants,
       apart from the weight list that builds the arrays.
     - tests/tcl/sar_logic.tcl, case fault_leaves_decoder, applies the
       dropped-unit patch to a copy of the repository and shows the table
       at 511 with the model's weights still 512 to 1. The linearity bench
       reads its decoder weights from the model's own function, and
       tests/tcl/linearity.tcl, case decoder/fault_leaves_decoder, shows
       them unchanged after the patch. The fault unit_512_both fails the
       dnl row with 0.995 LSB to 1.000 LSB at tt, ss and ff in
       `signoff run` on the schematic.
   * - DR2
     - high
     - Every row at nine corner and temperature points with 120 Monte Carlo
       runs needed 190 to 380 core-minutes against the 120 that CI has on
       two cores.
     - Rows run at tt 27 C, ss 125 C and ff -40 C, the other points move to
       the crossing study, and the 40 mismatch samples run at tt.
     - Not built yet: bench timings on the real netlist in
       doc/ci_budget.md, and the CI wall time of each landing.
   * - DR3
     - high
     - A unit dropped from one array alone halves the differential error
       and gives a DNL of -0.49998 LSB, which passes the 0.5 LSB limit.
     - The fault drops the unit from the shared weight list, so both arrays
       lose it and a code goes missing. The one-sided drop stays as a
       second fault entry, listed as a miss if it escapes. Transition
       levels come from bisection.
     - The faults unit_512_both and unit_512_one_side, both caught by the
       dnl row in `signoff run` on the schematic. The one-sided drop gives
       0.5047 LSB, 0.5105 LSB and 0.5094 LSB at tt, ss and ff, so it is
       caught by a thin margin and may escape on the extracted arrays
       (doc/linearity.md). tests/tcl/linearity.tcl works both weight
       tables by hand, cases loop/unit_512_both and loop/unit_512_one_side,
       and transition levels come from cdac::intervals.
   * - DR4
     - high
     - With the input at 3.15 V the switch gate sits near 6.1 V, and a
       single cascode in the gate discharge path saw 3.35 V to 3.40 V of
       VDS. A 3.3 V rule between any two terminals would fail every correct
       bootstrapped switch.
     - The voltage check holds VGS, VGD and VDS to 3.3 V, gate to bulk to
       3.3 V only while the channel is off, and junctions to 8 V. The
       discharge path gets two stacked devices.
     - The bootstrapped switch empties its gate through two stacked
       devices, and tests/tcl/smoke.tcl, case
       switch_discharge_path_within_3v3, holds their VDS to 3.3 V in
       smoke_bootsw at tt, ss and ff, whose ramp reaches 3.15 V. Not built
       yet: checks/voltage with its tests.
   * - DR5
     - high
     - A 75 um Metal5 feed under the TopMetal1 mesh coupled 1.6 fF to
       3.2 fF to the top plate, which gave a DNL of 0.70 LSB or missing
       codes.
     - Feeds run in channels between unit columns with the mesh opened
       above them, and each group may add at most 0.4 fF.
     - fie::caparray runs each group's feed down a channel between unit
       columns on Metal3, no top-plate TopMetal1 crosses a channel, and
       fie::shield lays a grounded TopMetal1 shield over each group's
       tracks. benches/weights.tcl on the extracted cdac_array gives each
       group's offset beyond its units' own wiring, at most 0.093 fF in
       B10 against the 0.4 fF budget (`signoff extract
       signoff/sar_front.toml cdac_array`, then `tclsh benches/weights.tcl
       build/extracted/cdac_array.spice cdac_array`). Built without its
       shields the array gives 0.877 fF. checks/layout fails a tagged feed
       under 95% shield cover, and the fault shield_deleted is caught by
       it. The shields add 387 fF to the top plate, and the array's other
       top-plate parasitic of 579 fF is 1.63 times the 3% of Ct that the
       sizing assumed, listed in signoff/pending (doc/cdac.md).
   * - DR6
     - medium
     - The thd bench read the top plate 1 us after sampling, in the middle
       of the second DAC move, so it measured a residue.
     - The thd bench holds EN low and CMPCLK off and reads 150 ns after
       SAMPLE falls, in a settle phase before the first decision.
     - Not built yet: the thd bench.
   * - DR7
     - medium
     - At power-up the bootstrap capacitor holds about 0.9 V, and the first
       sample misses by about 1.7 V.
     - Every bench starts with a hold phase and drops its first conversion.
       The datasheet says that the first conversion after power-up is
       invalid.
     - The smoke decks of the switch and of sar_front start with a hold
       phase, and the conversion smoke deck drops its first conversion.
       So do the decision, kickback and noise benches, which signoff runs
       on the sar_front schematic at tt, ss and ff. Their post scripts
       count only the conversions after the first. Not built yet: the thd
       and power benches.
   * - DR8
     - medium
     - The plan's gate drive of k·VDD left out the -(1-k)·VIN term, and with
       that term the quarter-Cb fault still reached -67 dBc to -81 dBc and
       could escape.
     - Sizing uses VGS = k·VDD - (1-k)·VIN, sizes Cb for the THD row with
       its margin and no larger, and predicts the quarter-Cb THD at each
       corner. An escape is listed, never caught by weakening the switch.
     - sizing/bootstrap.tcl sizes Cb with the full gate drive, and the
       table records the quarter-Cb prediction at each corner, +4.6 dBc to
       +7.2 dBc, which fails the row. tests/tcl/sizing_bootstrap.tcl checks
       the gate drive against a hand value (case gate_drive_hand). Not
       built yet: the thd fault entry.
   * - DR9
     - medium
     - Two behavioural models gave a yield per run of 0.92 and 0.97, so 38
       passing runs of 40 would come up only one to nine times in ten.
     - Sizing picks the unit capacitor from its own Monte Carlo of at least
       1000 samples with both arrays and the systematic budget, to a yield
       per run of at least 99%, checked against the thesis formula at one
       code.
     - sizing/cdac.tcl picks a 2.6 um unit with a yield per run of 0.994
       over 1000 samples, and checks σ(DNL) at the 512 transition, 0.0897
       LSB, against the thesis formula's 0.0870 LSB.
       tests/tcl/sizing_cdac.tcl covers the model on hand-worked arrays.
       The linearity bench runs the 40 samples of the linearity_yield row
       at tt on the sar_front schematic, and all 40 pass with DNL of
       0.023 LSB to 0.253 LSB (`signoff sim signoff/sar_front.toml
       linearity --schematic`). With the extracted cdac_array in place of
       the schematic's, all 40 pass with DNL of 0.027 LSB to 0.209 LSB, a
       study outside CI (doc/cdac.md).
   * - DR10
     - medium
     - Kickback in LSB is Q/(Cu·VREF) and does not shrink with Ct. The
       example pair of four 2.0/0.5 um fingers gave 0.31 LSB to 0.36 LSB
       with a 14 fF unit, over the 0.25 LSB limit.
     - Sizing bounds the pair's Cgd·ΔV/(Cu·VREF), with a smaller pair or a
       cascode between the pair and the integration nodes. The kickback
       figure is the larger of the peak at ±0.5 LSB and the error left
       after a full-scale residue.
     - The kickback bench runs both cases in sar_front at tt, ss and ff
       (benches/kickback.sp, with tests in tests/tcl/benches.tcl). The
       charge over Cu·VREF failed as a model, by 8 to 10 times, and DR13
       replaces it. In the clean-clone CI run of the commit that added the
       bench, what a full-scale decision leaves at the next decision was
       0.007 LSB to 0.052 LSB, but the peak at ±0.5 LSB was 0.726 LSB to
       0.738 LSB.

   * - DR11
     - high
     - At the start of every track phase the rising REFILLB edge kicks the
       floating REFILL node and LATE above VDD while GATE is still at 0 V,
       and about twenty terminal pairs of the bootstrapped switch see
       3.301 V to 3.338 V at ss.
     - Cancel the charge coupled onto REFILL, slow the REFILLB edge, hold
       the smoke deck's largest device voltage to 3.3 V, and run it at ff
       and -40 C too.
     - Not built yet. tests/tcl/smoke.tcl lists the case
       switch_every_device_within_3v3 as a miss at tt, ss and ff with
       3.34 V to 3.35 V.
   * - DR12
     - high
     - When a group moves, the top plate's step drags the bottom plates of
       the groups parked at VSS or VREF past their rail. With +2.9 V
       differential at tt the parked 512 plate reached -0.296 V, and the
       256 and 128 plates 0.20 V and 0.15 V past, so their switches saw
       about 3.6 V.
     - The parked switches grow with the group, to at most 0.5 ns of Ron·C
       at ss, and an always-on 1.0/20 um device slows the edge that turns
       a switch on, inside t_dac. The turn-off devices grow with the
       switch, and the SAR logic releases the groups a cycle after the
       sampling switch closes (doc/sizing.md).
     - benches/excursion.sp prints each plate's largest excursion past its
       rail in a conversion of +2.9 V and one of -2.9 V, and at the track
       start and reset after each (`signoff sim benches/excursion.toml
       excursion --schematic`). During the conversions the worst is
       39 mV, the 512 group at ss. At the track start and reset the big
       groups still go 113 mV to 133 mV past, the redundant 64 group up to
       433 mV and the 1-unit and 2-unit groups about 210 mV, which is
       listed as a miss in signoff/pending. Not built yet: checks/voltage.
   * - DR13
     - high
     - Kickback peaked at 0.591, 0.574 and 0.593 LSB at tt, ss and ff on
       the schematic against 0.25 LSB. Once the latch had decided, the
       winning side's pull-down emptied its integration node in under a
       nanosecond, and the pair's gate charge landed on a top plate whose
       big groups can't follow, about 0.45 pF of the 11.8 pF for an edge
       of 0.3 ns.
     - Each latch output pulls both integration nodes down, so that the
       edge reaches both top plates alike. The model of the kickback row
       of our own is a second simulation of the comparator on two DAC
       sides in sizing/comparator.tcl. Of the candidates tried at ss, no
       pull-down missed the plan's 150 ns decision time, and a long
       pull-down missed the kickback row (doc/comparator.md).
     - The kickback bench at three corners gives 0.068, 0.052 and
       0.101 LSB, and 0.99, 0.98 and 1.02 times the model (`signoff sim
       signoff/sar_front.toml kickback --schematic` on the commit that
       brings in the cross pull-downs). The bench rebuilt for its cost
       gives 0.070, 0.042 and 0.101 LSB, and 1.02, 0.96 and 1.02 times the
       model, and with steps of at most 5 ns 0.068, 0.043 and 0.101 LSB,
       and 0.99, 0.99 and 1.02 times the model.

Review of the repaired comparator
---------------------------------

One reviewer who had no part in the change read the specification's rows,
the plan and the comparator with its cross pull-downs, and worked it through
at tt, ss and ff with short ngspice runs of its own: the comparator alone
with ideal inputs, and on two DAC sides with every group parked at VCM. Every
decision at ±0.5 LSB came out of the right sense, from the operating point,
after a 10 us supply ramp, after 100 us idle and after a full-scale decision
of the other sign. The worst decision time was 147.4 ns at ss and the worst
peak kick 0.101 LSB at ff. The tail mirror keeps 0.67 V above its saturation
voltage and the pair 0.47 V at ss, and only the tail node remembers the last
decision, by 2.7 ns to 4.7 ns of decision time after a full-scale residue.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR24
     - medium
     - About 26 devices pass 3.3 V at every corner. With the outputs
       unloaded, OUTP and OUTN overshoot to 3.49 V when CLK falls. When CLK
       rises, DP reaches 3.32 V to 3.34 V while LP dips to -0.06 V, so the
       four pull-downs see 3.38 V from gate to drain and the first buffers
       3.36 V from gate to source. After a ±3 V residue the losing
       integration node sits at 3.34 V for 18 ns to 24 ns.
     - None yet. The repair belongs with the voltage check, which has to
       hold every device of the comparator to 3.3 V.
     - Not built yet: checks/voltage, listed in signoff/pending with these
       figures.
   * - DR25
     - medium
     - A tail mirror of 3 fingers in place of 6 still decides in 293.6 ns
       at ss, and any larger ratio only decides faster, so most drawn
       faults of the tail ratio pass the decision row.
     - None in the design, as DR14 says. A figure of our own that sees the
       tail current in both directions would catch them.
     - The draw rows fietile:draw:tail_ratio_3, _5 and _11 in
       signoff/pending, with the decision bench's figures at ss.
   * - DR26
     - low
     - A floating top plate loses charge in ngspice. The array alone lost
       0.28 mV in 4 us after a 0.78 V move with trapezoidal integration
       and steps of at most 2 ns, 0.39 mV with 0.2 ns steps and 0.42 mV
       with Gear, whatever the switch's off resistance or gmin. The
       differential drifted by 0.06 LSB in 4 us, about 0.1 LSB over a
       conversion.
     - None yet. The carry bench must measure the drift in a hold-only run
       or show that a conversion at half the timing gives the same code.
     - Not built yet: the carry bench, listed in signoff/pending with this
       drift.

The reviewer also found that the outputs hold a decision for only 0.70 ns
to 0.97 ns after CLK falls, so SAR logic that reads them on that edge would
race the reset. benches/sar_logic.v reads them on the clock tick at which it
drops CMPCLK, while CMPCLK is still high, so it does not. The tail carries
624 nA to 672 nA where the sizes table gives 6 x 94.8 nA = 569 nA, since the
output fingers sit at a higher VDS than the diode, which the decision model
already names. The cdac pins EN0 to EN10 run in the order that sar_front
wires them.

Review of the plan as changed
-----------------------------

A reviewer read the plan as changed by the review of the first laid-out
blocks, with the work items built on it, and a trial of the carved noise
bench followed. These findings bear on the comparator's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR19
     - high
     - The simulation budget did not add up. The benches of the plan came
       to about 165 core-minutes on two cores against 120, with the noise
       bench on the whole block alone at 42 core-minutes on the schematic.
     - The noise row is measured on the comparator carved out of the
       netlist, checked once against the whole block. The decision and
       kickback benches take short conversions, and the serial steps count
       twice.
     - On two cores, the decision and kickback benches took 1.7 and 3.8
       core-minutes for three corners on the schematic, and the noise bench
       with 204 decisions a corner 3.2 (doc/ci_budget.md, Benches of the
       rows).
   * - DR21
     - medium
     - With 25 to 33 decisions a corner the S-curve's σ scatters by 22% to
       30% from seed to seed, so 6% to 12% of seeds fail the 250 uV row at
       ss for a comparator that meets it.
     - The S-curve on the carved comparator takes 204 decisions a corner.
     - The noise bench's σ over six seeds at tt and ss scatters by 14%
       (doc/comparator.md, Scatter from seed to seed), runs of
       `tclsh benches/noise.tcl` with SIGNOFF_SEED of 2 to 6 in copies of
       signoff's run folders.
   * - DR23
     - high
     - The S-curve took its decisions in blocks at each offset. Decisions
       300 ns apart share most of the pair's flicker noise, so a block acts
       like one draw of a slow offset. A trial gave σ of 28.4 uV with 10
       decisions in a row at each offset, and 133.6 uV and 149.9 uV with the
       same blocks moved to later parts of the record, against 139.3 uV
       with a new offset every decision.
     - Each decision takes a new offset, in an order shuffled with the
       run's seed over the whole record of 81.92 us, whose lowest line lies
       at 12.2 kHz. The scatter of σ is measured over several seeds.
     - benches/noise.tcl, with its schedule checked in tests/tcl/noise.tcl.
       On the carved comparator at tt, the whole sar_front with the same
       seed and timeline took all 204 decisions the same way, with σ of
       95.07 uV against 95.38 uV (doc/comparator.md, Carving against the
       whole block).

Second review
-------------

A second reading of the plan and the specification raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - What we changed
     - Covered by
   * - 1
     - The carry bench in CI converts only around the 512 carry, where both
       inputs sit near 1.65 V. If the top-plate parasitic grew to 12% of Ct,
       the DAC would reach only ±2.90 V and every input between 2.90 V and
       3.0 V would give the same end code. The thd bench holds EN low, and
       the linearity bench uses the extracted weights with the measured code
       width, so neither would notice. Top-plate capacitance that changes
       with voltage bends the ends of the transfer curve in the same hidden
       way.
     - The carry bench also finds transistor-level transitions near ±1.5 V
       and just inside ±3.0 V, takes INL from the line through the end
       transitions, and prints how many codes are left at each end. Our
       own row full_scale_headroom asks for at least one. The sizing Monte
       Carlo counts a sample whose ±3.0 V input clips as a failure.
     - The sizing model shows the case. With 12% of Ct on the top plate
       the DAC reaches ±2.90 V and the ±3.0 V input clips, and clipping
       starts between 8.99% and 9.02% (tests/tcl/sizing_cdac.tcl, cases
       parasitic_twelve_percent, parasitic_below_clipping and
       parasitic_past_clipping). Not built yet: the carry bench and the
       full_scale_headroom row.

Reading of the documents
------------------------

A reading of the documents against the block raised the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - What we changed
     - Covered by
   * - 1
     - Sizing's Current section read as the block's current, though its
       3.31 uA is the sizing estimate and extraction raises it.
     - The total line says estimated on the schematic, and a sentence says
       the block is not measured yet.
     - Sizing, Current
