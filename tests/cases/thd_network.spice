* DAC of one side for the thd bench's held quantity
.subckt cdac_array TOP B0 B1 VCM VSS
XC1_0 TOP B1 cap_cmim w=2.6u l=2.6u
XC1_1 B1 TOP
+ cap_cmim w=2.6u l=2.6u
XC0_0 TOP B0 cap_cmim w=2.6u l=2.6u
XCT_0 TOP VCM cap_cmim w=2.6u l=2.6u
XD_0 VSS VSS cap_cmim w=2.6u l=2.6u
.ends cdac_array

.subckt cdac TOP EN0 EN1 VREF VCM VDD VSS
xarray TOP PLATE0 PLATE1 VCM VSS cdac_array
XIN0 ENB0 EN0 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends cdac
