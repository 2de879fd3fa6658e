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
