.subckt hvp_1p0x20p0 D G S B
XM1 D G S B sg13_hv_pmos w=1u l=20u ng=1
.ends
