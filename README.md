# fietile

fietile is a Magic Tcl package for the IHP SG13G2 process that tiles a few leaf cells, drawn by our own paint code, into matched analog structures: device pairs, current mirrors, capacitor arrays, guard rings and shields. Its first user is sar_front, the front end of a 10-bit charge-redistribution SAR ADC running at 100 kS/s from 3.3 V on thick-oxide devices. sar_front holds two bootstrapped sampling switches, the two capacitor DACs and a two-stage dynamic comparator. The SAR logic is not part of the block and lives in the testbenches.

Today the repository holds the package with its commands fie::pair, fie::mirror, fie::ring, fie::caparray and fie::shield, the leaf cells, the bootstrapped switch's layout, the comparator's layout with its ring check, the capacitor DAC, its array and switch bank, laid out with its shield check, the sizing script with its table, the schematics of every block, the SAR logic model, a smoke deck for each block, the comparator's decision, kickback and noise benches, the thd bench of the held sample, the linearity bench of the two DACs with its Monte Carlo samples, and the sign-off configuration with every row of the specification still open. doc/package.md describes the package's commands, doc/sizing.md explains the sizes, doc/bootsw.md the bootstrapped switch's layout, the strays on its gate and plate and the thd bench with its results, doc/comparator.md the comparator's benches and their results, doc/linearity.md the linearity bench and its results, doc/cdac.md the DAC array's layout, its extracted weights and the linearity study on them, and doc/conversion.md the comparator's offset over mismatch in the whole block. What is not built yet is listed in signoff/pending.

## Set-up

Two commands build and check everything from source:

    make sar_front.gds    # every layout that exists, today the leaf cells, the switch, the comparator and the DAC
    make ci               # the tests, then the whole sign-off, then the open items

`make views` runs the sizing script and writes the schematics from its table into build/views, and `make models` compiles the SAR logic model. `make test` runs the tests alone and ends with a line `N passed, N failed`. `make layout` runs our own layout check, the rings of the switch and of the comparator that blocks/bootsw.tags and blocks/comparator.tags name, and the shields of the DAC array that blocks/cdac.tags names. `make drc`, `make lvs` and `make pex` run one group of the sign-off. After a change to leaf/draw.tcl, the sizing script or a schematic template, `make update` rewrites the committed generated views (leaf cells, sizes table and schematics).

## Using the package

A designer loads fietile into Magic, puts the drawn leaf cells on Magic's cell path, and writes a few lines. With the repository cloned to ~/fietile:

    export TCLLIBPATH=$HOME/fietile/fietile
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    package require fietile
    addpath $HOME/fietile/leaf
    fie::pair cmp_in -dev sg13_hv_nmos -w 2.0 -l 0.5 -nf 4 -style ABBA -dummies 2
    fie::mirror cmp_tail -dev sg13_hv_nmos -ratio {1 4} -style centroid
    fie::caparray cdac_p -unit cu_cmim -weights {512 256 128 64 64 32 16 8 4 2 1 1} -pattern centroid -dummyring 1
    fie::ring cmp_core -type ptap -width 1.0
    fie::shield vtop_p -layer Metal2 -over Metal3

| Call | Draws |
|---|---|
| fie::pair | cmp_in, two devices of four 2.0/0.5 um fingers each in the order ABBA ABBA with a shared source, and two dummy fingers at each end |
| fie::mirror | cmp_tail, a diode-connected reference of one 1.0/0.6 um finger and an output of four, centred on each other |
| fie::caparray | cdac_p, the twelve groups spread in a common-centroid array of cu_cmim units inside a ring of dummy units, with ports B11 for the 512 group down to B0 for the last unit |
| fie::ring | cmp_core_ring, a closed ptap ring 1.0 um wide around a cell cmp_core that the designer has drawn |
| fie::shield | Metal2 under the Metal3 route of vtop_p in the cell being edited, tied to VSS |

Each command writes its cell into the current folder, and refuses a bad option with a message that names it before it draws anything. doc/package.md gives every command's options with their units and defaults. fie::place, which is to place and route a whole block from its schematic, is not written yet.

## Sign-off

The project needs the sign-off command `signoff`, which runs the kit's DRC and LVS, extracts the layouts and holds every figure against the locked limits in signoff/sar_front.limits.toml. We don't write, wrap or change its checks. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Tools

| Tool | Used for |
|---|---|
| Magic | drawing and tiling the layouts, GDS output, extraction inside signoff |
| netgen | LVS inside signoff |
| KLayout | the kit's DRC deck inside signoff, and our own layout checks through the Python that PYTHON_EXE names |
| ngspice | benches and characterisation |
| Icarus Verilog | the SAR logic model run inside ngspice |
| tcllib | Tcl helpers for the sizing and post-processing scripts |
| signoff | the project's sign-off |

The process kit is IHP's open SG13G2 in `$PDK_ROOT/ihp-sg13g2` (by default /opt/pdk/ihp-sg13g2). Magic is started with the kit's rc file by its full path, as the Makefile does. `.ci/run` installs the Debian packages it needs, stops with a message naming any other tool that is missing, and runs `make ci`.

## Layout of the repository

| Folder | Holds |
|---|---|
| fietile/ | the package |
| leaf/ | the leaf cells, generated by leaf/draw.tcl, and that script |
| sizing/ | the sizing script and its generated table |
| netlist/ | SPICE schematics |
| blocks/ | one Tcl script and one tag list for each block |
| benches/ | ngspice decks, the SAR logic model and post-processing |
| checks/ | our own layout and voltage checks |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests, with tests/cases/ for inputs we write and tests/fixtures/ for files from elsewhere |
| doc/ | the design review table, the datasheet and study reports |
| build/ | everything that is built, never committed |
