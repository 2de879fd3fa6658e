magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect -390 -20 -190 20
<< metal6 >>
rect 0 -82 390 82
use cu_cmim  cu_cmim_0
timestamp 0
transform 1 0 0 0 1 0
box -190 -190 190 190
use via_m1m2  via_m1m2_0
timestamp 0
transform 1 0 -390 0 1 0
box -20 -20 20 20
use via_m1m2  via_m1m2_1
timestamp 0
transform 1 0 390 0 1 0
box -20 -20 20 20
use via_m2m3  via_m2m3_0
timestamp 0
transform 1 0 -390 0 1 0
box -20 -20 20 20
use via_m2m3  via_m2m3_1
timestamp 0
transform 1 0 390 0 1 0
box -20 -20 20 20
use via_m3m4  via_m3m4_0
timestamp 0
transform 1 0 -390 0 1 0
box -20 -20 20 20
use via_m3m4  via_m3m4_1
timestamp 0
transform 1 0 390 0 1 0
box -20 -20 20 20
use via_m4m5  via_m4m5_0
timestamp 0
transform 1 0 -390 0 1 0
box -20 -20 20 20
use via_m4m5  via_m4m5_1
timestamp 0
transform 1 0 390 0 1 0
box -20 -20 20 20
use via_m5m6  via_m5m6_0
timestamp 0
transform 1 0 390 0 1 0
box -82 -82 82 82
<< labels >>
rlabel metal1 400 10 410 20 0 TOP
port 1 nsew
rlabel metal1 -380 10 -370 20 0 BOT
port 2 nsew
<< properties >>
string generated_by leaf/draw.tcl
<< end >>
