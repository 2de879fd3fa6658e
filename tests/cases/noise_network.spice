* Plates of one side for the noise bench's carving
.subckt bootsw VIN VOUT SAMPLE VDD VSS
XMswitch VIN GATE VOUT VSS sg13_hv_nmos w=1.2e-05 l=6e-07 ng=12
XMinput VIN GATE BOTTOM VSS sg13_hv_nmos w=1e-06 l=6e-07 ng=1
XCb PLATE BOTTOM cap_cmim w=6.45e-06 l=6.45e-06
.ends bootsw

.subckt cdac_array TOP B0 B1 VCM VSS
XC1_0 TOP B1 cap_cmim w=2.6u l=2.6u
XC1_1 TOP B1 cap_cmim w=2.6u l=2.6u
XC0_0 TOP B0 cap_cmim w=2.6u l=2.6u
XCT_0 TOP VCM cap_cmim w=2.6u l=2.6u
XD_0 VSS VSS cap_cmim w=2.6u l=2.6u
.ends cdac_array

.subckt comparator INP INN CLK OUTP OUTN IBIAS VDD VSS
xinp DP INP TAIL VSS sg13_hv_nmos w=2u l=0.6u ng=2
.ends comparator
