# The fietile package

fietile draws matched analog structures for IHP SG13G2 from a handful of leaf cells. Each command places the leaves in a pattern that keeps the devices of a structure matched, routes them to a few ports and writes one .mag file. The leaves themselves come from leaf/draw.tcl and sit, already drawn, in leaf/. The README's section on using the package shows how a session starts and gives the calls of the product brief, which tests/magic/brief.tcl runs as written in a fresh Magic and reads back. A command loads the leaves it needs from Magic's cell path by itself, and writes its cell into the current folder unless -dir names another. fie::place, which will place and route a whole block from its schematic, is not written yet.

## Conventions

Every command checks all of its options before it draws anything. A bad value stops the command with an error that names the command, the option and the value it got, and no file is written. Every command also takes -kit, which defaults to the technology that Magic has loaded and must be ihp-sg13g2.

Lengths are in um, as real numbers on the kit's 0.005 um grid, so 2, 2.0 and 2.000 are the same width. Devices are named as the kit names them, sg13_hv_nmos and sg13_hv_pmos, and hvn and hvp are accepted as short forms. Layers are named as the kit names them, Metal1 to Metal5, TopMetal1 and TopMetal2, in any case, and Magic's own names metal1 to metal7 are accepted too.

A finger leaf is named after its device and size, so sg13_hv_nmos with W = 2.0 um and L = 0.5 um is hvn_2p0x0p5. A command that asks for a size with no leaf stops and says how to draw one. The leaves drawn today are hvn and hvp of 2.0/0.5, 1.0/0.6 and 1.0/20.0 um.

## fie::pair NAME

Two matched devices A and B in one row with a shared source. The style gives the order of the fingers, repeated along the row until each device has its -nf fingers. Neighbouring fingers share their diffusion columns wherever the order lets every column between two devices be a source, and the row breaks into islands elsewhere. The dummies sit at both ends on a diffusion island of their own, with gate, source and drain tied to the port R.

| Option | Meaning | Unit | Default |
|---|---|---|---|
| -dev | sg13_hv_nmos or sg13_hv_pmos | | required |
| -w | width of one finger | um | required |
| -l | gate length | um | required |
| -nf | fingers of each device | count | 2 |
| -style | ABBA, ABAB or AABB; ABBA and AABB need an even -nf | | ABBA |
| -dummies | dummy fingers at each end | count | 1 |
| -dir | folder for the .mag file | | . |

| Port | Net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B |
| S | the shared source |
| R | the dummies |

The command returns the path of the .mag file. A PMOS pair gets an NWell over the whole cell, and its body is reached through an ntap ring around it.

## fie::mirror NAME

A current mirror of one reference and one or more outputs in one row. -ratio gives each device's finger count, the reference first, and the reference's gates are tied to its drain. The centroid style builds the row from the centre outwards so that every device's centroid lies within half a finger pitch of the row's centre, and refuses a ratio for which that can't hold. The interdigit style spreads each device evenly along the row.

| Option | Meaning | Unit | Default |
|---|---|---|---|
| -dev | sg13_hv_nmos or sg13_hv_pmos | | required |
| -w | width of one finger | um | 1.0 |
| -l | gate length | um | 0.6 |
| -ratio | fingers of the reference and of each output, such as {1 4} | counts | required |
| -style | centroid or interdigit | | centroid |
| -dummies | dummy fingers at each end | count | 1 |
| -dir | folder for the .mag file | | . |

The default finger is the comparator's 1.0/0.6 um. Its length keeps an NMOS gate that swings the whole supply within the oxide rating of sg13_hv_nmos, which holds from 0.6 um up.

| Port | Net |
|---|---|
| D0 | the reference's drain, tied to G |
| D1, D2, ... | the outputs' drains |
| G | the shared gate |
| S | the shared source |
| R | the dummies |

## fie::caparray NAME

A capacitor array of unit cells with one bottom-plate port for each group. The centroid pattern puts every group's centroid within half a unit pitch of the array's centre and spreads the large groups over the whole array. The rows pattern fills the grid row by row in the order of the weights. The top plates join on TopMetal1 and TopMetal2 over the units, and each group's bottom plates leave through feed channels between the columns.

| Option | Meaning | Unit | Default |
|---|---|---|---|
| -unit | the unit capacitor leaf, such as cu_cmim | | required |
| -weights | units of each group, such as {512 256 ... 1 1} | counts | required |
| -pattern | centroid or rows | | centroid |
| -dummyring | 1 for a ring of dummy units around the array, 0 for none | | 1 |
| -ports | a port name for each group, in the order of -weights | | B0 for the last group up to Bn-1 for the first |
| -dir | folder for the .mag file | | . |

Without -ports the groups are numbered from the end of the weight list. A list written largest first then numbers its groups as a DAC numbers its bits, and the brief's twelve groups become B11 for the 512 units down to B0 for the terminating unit.

| Port | Net |
|---|---|
| TOP | the joined top plates, on TopMetal2 |
| one per group | the group's bottom plates, on Metal4 |
| VSS | both plates of the dummy ring, when there is one |

## fie::ring CELL

A closed ring of tap tiles around CELL, in a new cell that places CELL at its origin. The ring keeps one tile clear of the cell's abutment box, or of its bounding box when it has none, on every side. The tiles are 0.5 um squares, so the width is a whole number of them, and any other width is refused with the nearest widths that the tiles make. CELL may be loaded or on Magic's cell path.

| Option | Meaning | Unit | Default |
|---|---|---|---|
| -type | ptap for a substrate ring, ntap for an NWell ring | | required |
| -width | width of the band | um | required |
| -name | name of the new cell | | CELL_ring |
| -net | name of the ring's port | | B |
| -dir | folder for the .mag file | | . |

The command returns the new cell's name and the line "CELL TYPE" for the block's tag list, which checks/layout reads to find the rings that must be closed.

## fie::shield NET

Grounded metal drawn for a net that is already routed in a cell. With -layer above or below -over, the shield covers the route, widened wherever the route is narrower than the shield layer's least width. With -layer equal to -over, it is a strip of least width beside each long side of the route at the layer's spacing, on Metal1 to Metal5 only. The command refuses a shield that would short another net or break Magic's rules, and it draws nothing then.

| Option | Meaning | Unit | Default |
|---|---|---|---|
| -layer | the shield's layer | | required |
| -over | the layer on which NET is routed | | required |
| -cell | the cell that holds the route | | the cell being edited |
| -net | the ground net of the shield | | VSS |
| -dir | folder for the .mag file | | . |

The shield's pieces each get a port on the ground net, and a tag on a marker layer names the shielded net. The command returns the cell's name and the line "NET shield LAYER OVER" for the tag list, with both layers in Magic's names.
