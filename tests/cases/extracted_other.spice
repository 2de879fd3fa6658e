* cdac_unit, extracted by Magic
.subckt cdac_unit TOP BOT
X0 TOP BOT cap_cmim l=2.6u w=2.6u
Cw0 BOT TOP 3.7e-16
.ends cdac_unit
