* sar_front cells, schematic
.subckt bootsw VIN VOUT SAMPLE VDD VSS
XM1 VOUT SAMPLE VIN VSS sg13_hv_nmos w=4u l=0.5u ng=2
.ends bootsw

.subckt cdac_array TOP B0 B1 VCM VSS
XC1_0 TOP B1 cap_cmim w=2.6u l=2.6u
XC1_1 TOP B1 cap_cmim w=2.6u l=2.6u
XC0_0 TOP B0 cap_cmim w=2.6u l=2.6u
XT0 TOP VCM cap_cmim w=2.6u l=2.6u
.ends cdac_array

.subckt cdac TOP B0 B1 VCM VSS
Xarray TOP B0 B1 VCM VSS cdac_array
.ends cdac
