# Sizing of sar_front

Every size of sar_front comes from sizing/sar_front.tcl, which writes the table sizing/sar_front.sizes. The schematics, the benches and later the layout scripts read that table and nothing else. The figures below are the table's, from `tclsh sizing/sar_front.tcl`, whose Monte Carlo uses fixed seeds, so every run gives the same table. Each line of the table also carries its own reason.

## Capacitor DAC

We pick the unit capacitor from a behavioural Monte Carlo of both arrays. Each group gets its mismatch from the kit's MIM model, σu = 1%/√(area in um²), and every group carries the 0.4 fF of feed coupling that the layout may add. The model runs the merged-capacitor conversion exactly: it splits the input range at every comparison threshold, so each code gets its exact input interval and a missing code shows up as a width of zero. A sample passes when |DNL| ≤ 0.5 LSB and |INL| ≤ 1 LSB hold together and neither end of the ±3.0 V input clips.

| Quantity | Value |
|---|---|
| Unit side | 2.6 um, the smallest on a 0.1 um grid with 99% yield per run |
| Unit capacitance | 10.56 fF at tt |
| Yield per run | 0.994, 6 failing samples of 1000 |
| Top-plate parasitic | 3% of Ct, a named input |
| Ct per side | 11.84 pF |
| σ(DNL) at the 512 transition | 0.0897 LSB, against 0.0870 LSB from the thesis formula |
| Mean DNL at the 512 transition | -0.27 LSB, the feed coupling's share |
| kT/C per side at 125 C | 21.5 uV |

The mean DNL at the 512 transition comes from the feed budget of 0.4 fF a group, and it takes most of the yield. A unit of 2.5 um fails 11 samples of 866 and stops there.

The bottom-plate drivers are the drawn finger leaves, a 2.0/0.5 um PMOS to VREF, a 1.0/0.6 um NMOS to VSS and a 1.0/0.6 um transmission gate to VCM. For settling alone one finger of each would do, except that the 512 group takes two fingers in its VCM gate. The PMOS wells sit on VREF, so VDD carries none of the DAC charge.

Settling is not what sizes the VREF and VSS switches, though. Once a group has moved, it stays parked on its rail while the later groups move, and every later move steps the top plate. The step reaches the parked plate through the group's own capacitance, and the plate follows it until its switch pulls it back. With one finger in every switch, the parked 512 plate went 0.30 V below VSS at tt, and its switches saw about 3.6 V. The excursion is roughly the top plate's step times the ratio of the parked plate's time constant to the moving plate's edge, so more fingers alone don't help when the moving switch grows too. We fix it in three parts.

| Part | Size | Reason |
|---|---|---|
| Parked switches | fingers in proportion to the group, so that Ron·C of a group is at most cdac_park_tau = 0.5 ns at ss, 51 VREF and 36 VSS fingers for the 512 group | a stiff parked plate |
| Turn-on edge | an always-on 1.0/20 um device at the rail end of the decode stack that turns a VREF or VSS switch on | the moving plate takes tens of ns, while the 512 group still settles in 138 ns at ss against the 200 ns of t_dac (tests/tcl/sizing_cdac.tcl, case step_512_settles) |
| Turn-off devices | one finger for every four switch fingers, cdac_fanout | the switch is off before the VCM gate opens at the reset |

The always-on device has its gate on a rail, so the slow edge costs no gate charge a cycle. With a single turn-off finger, the 512 group's VREF switch and its VCM gate were both on for a moment at the reset and drew about 1.4 pC more from VREF in the step deck of the sizing tests. The SAR logic holds the groups parked for a cycle after SAMPLE rises, so that the stiff parked switches, not the floating plates, take the top plate's step to the new input.

The excursion case, `signoff sim benches/excursion.toml excursion --schematic`, runs a conversion of +2.9 V and one of -2.9 V through sar_front and prints each plate's largest excursion past its rail. During the conversions the worst is 39 mV, the 512 group at ss, against 296 mV before. The track start and the reset are still a miss. There the groups of 64 to 512 units go 113 mV to 133 mV past their rail at tt, ss and ff, the redundant 64 group up to 433 mV, and the 1-unit and 2-unit groups about 210 mV, since a switch turning off puts its charge on a plate of one or two units before the VCM gate opens.

## Bootstrapped switch

The gate drive is k·VDD - (1-k)·VIN with k = Cb/(Cb+Cpar), from "Low Power SAR ADC Designs for Sensing Applications", sections 2.2.1 and 6.2. We size the switch for the tracking error first and then Cb as the smallest plate that meets -80 dBc in the held-sample model at all three corners. That is the plan's typical budget, 12 dB inside the -68 dBc limit, and ss binds.

| Quantity | Value |
|---|---|
| Switch | 12 fingers of 1.0/0.6 um |
| Cb | 82.2 fF, a 7.35 um plate |
| Cpar | 34.3 fF, from ngspice of the drawn devices and the extracted wiring |
| k | 0.706 at tt |
| VGS at ss 125 C | 2.12 V at 0.15 V in, 1.78 V at 3.15 V in |

| Predicted THD (dBc) | tt | ss | ff |
|---|---|---|---|
| Cb as drawn | -83.3 | -80.3 | -85.5 |
| Cb cut to a quarter | +8.8 | -2.4 | +3.7 |

Cpar is the charge that the boosted node takes over its track voltage. The devices' part comes from an ngspice deck of the drawn devices, and the wiring's part from the extracted bootsw. benches/strays.tcl reads GATE's and PLATE's capacitance to every other net out of it, and the sizing takes 4.55 fF on GATE, which fills from VSS, and 2.39 fF on PLATE, which starts from VDD (bs_gate_wiring and bs_plate_wiring). GATE to PLATE stays with the two nets, and PLATE to BOTTOM lies across Cb, so neither counts. The wiring took the plate from 6.45 um to 7.35 um. The larger plate adds 0.13 fF of fringe to PLATE, which left the side where it was when the sizing ran again.

With a quarter of Cb the gate drive falls near the threshold at the top of the input range and the switch stops tracking there, so the model predicts that this fault fails the THD row at every corner. The model leaves out the shift of the sampling instant with the input and the droop of the gate over the track phase.

## Comparator

The comparator is a two-stage dynamic one, an NMOS pair on a clocked tail mirror that integrates onto two MIM capacitors, followed by a latch fed through PMOS devices. Either latch output pulls both integration nodes down, so the pair's gate charge reaches both top plates alike. The 1.65 V common mode leaves 0.75 V of headroom for the single NMOS pair at ss, so no complementary pair is needed.

| Quantity | Value | From |
|---|---|---|
| Pair | two fingers of 1.0/0.6 um a side | flicker noise at most half the 150 uV budget |
| Flicker noise | 72 uV at ss | 1/f part of .noise through the integration window from 10 kHz |
| Integration capacitor | 69.8 fF, a 6.3 um plate | noise under 150 uV at every corner |
| Noise | 150 uV at ss | gm/Id and γ from ngspice, with the flicker part |
| Tail | 0.57 uA from 6 fingers | decision in 150 ns at 0.5 LSB |
| IBIAS | 94.8 nA | tail over the mirror ratio |
| Latch τ | 0.27 ns at ss | from ngspice |
| Kickback | 0.068, 0.044 and 0.099 LSB at tt, ss and ff | the comparator on two DAC sides, a second simulation |

The pair's drain noise is split into its white part and its 1/f part from .noise at 10 MHz and 100 kHz. The white part gives γ, and the 1/f coefficient K, referred to the input through gm, passes the integration's window sinc²(f·T), so that the two devices add 2K times the integral of sinc²(f·T)/f from cmp_flicker_low up. That lower end, 10 kHz, lies under the noise bench's lowest line, so the sizing counts all the flicker that the S-curve sees. Flicker falls with the pair's area, while the kickback grows with it, and the sizing takes the fewest fingers whose flicker noise is at most half the budget. The integration capacitors and the tail are then sized for the rest.

The kickback model decides once at +0.5 LSB on a deck of the comparator as its schematic draws it, with both inputs on DAC sides whose groups are parked at VCM, and reads the largest differential disturbance of the plates. doc/comparator.md explains why a hand formula of the charge over Ct fails here. The noise equation leaves out the latch's own noise, which the preamp gain divides down.

## Current

| Part | Current |
|---|---|
| DAC, from VREF | 1.21 uA |
| DAC decode | 0.45 uA |
| Comparator and bias | 1.07 uA |
| Both switches | 0.58 uA |
| Total, estimated on the schematic | 3.31 uA, against the 15 uA row |

The block's current is not measured yet, and after extraction the comparator alone draws 1.53 uA against 1.15 uA on the schematic (Comparator, Figures after extraction), so the block will draw more.

The DAC current is the charge that VREF delivers over 64 conversions of a full-scale sine at 31/64 of fs, with the reset to VCM at the end of each conversion. The two arrays move in opposite directions, so the charges that VCM gives and takes cancel at every step.
