.subckt via_check TOP BOT
XC1 TOP BOT cap_cmim w=2.6u l=2.6u
.ends
