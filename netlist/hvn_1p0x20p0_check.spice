.subckt hvn_1p0x20p0_check D G S B
XM1 D G S B sg13_hv_nmos w=1u l=20u ng=1
.ends
