* sar_front cells, schematic, without the array
.subckt bootsw VIN VOUT SAMPLE VDD VSS
XM1 VOUT SAMPLE VIN VSS sg13_hv_nmos w=4u l=0.5u ng=2
.ends bootsw

.subckt cdac TOP B0 B1 VCM VSS
Xarray TOP B0 B1 VCM VSS cdac_array
.ends cdac
