* strays case: the cell with a capacitor line cut short
.subckt cell IN OUT VSS
X0 IN gate OUT VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.6u pre_layout=0
X1 plate bottom cap_cmim l=6.45u w=6.45u
Cw0 gate VSS 2.5e-15
Cw1 VSS gate 0.5f
Cw2 gate plate 7e-16
Cw3 plate gate
Cw4 IN gate 4e-16
Cw5 plate 0 2.5e-16
Cw6 bottom VSS 1e-15
Rfloat0 untied_substrate 0 1e15
.ends cell
