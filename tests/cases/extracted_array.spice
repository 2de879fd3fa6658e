* cdac_array, extracted by Magic
.subckt cdac_array TOP B0 B1 VCM VSS
X0 TOP B1 cap_cmim l=2.6u w=2.6u
X1 VSS VSS cap_cmim l=2.6u w=2.6u
X2 TOP B0 cap_cmim l=2.6u w=2.6u
X3 TOP B1 cap_cmim l=2.6u w=2.6u
X4 TOP VCM cap_cmim l=2.6u w=2.6u
Cw0 B0 TOP 4.0792e-16
Cw1 B1 TOP 7.7838e-16
Cw2 TOP VSS 4.8774e-15
Cw3 TOP untied_substrate 9.12997e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac_array
