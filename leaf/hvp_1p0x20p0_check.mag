magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 1011 151 1027 167
rect -8 79 8 95
rect 2030 79 2046 95
rect -83 17 -67 33
use hvp_1p0x20p0  finger
timestamp 0
transform 1 0 0 0 1 0
box -77 -62 2115 262
use ntap_strip  left_0
timestamp 0
transform 1 0 -100 0 1 0
box -62 -62 112 112
use ntap_strip  left_1
timestamp 0
transform 1 0 -100 0 1 50
box -62 -62 112 112
use ntap_strip  left_2
timestamp 0
transform 1 0 -100 0 1 100
box -62 -62 112 112
use ntap_strip  left_3
timestamp 0
transform 1 0 -100 0 1 150
box -62 -62 112 112
use ntap_strip  right_0
timestamp 0
transform 1 0 2088 0 1 0
box -62 -62 112 112
use ntap_strip  right_1
timestamp 0
transform 1 0 2088 0 1 50
box -62 -62 112 112
use ntap_strip  right_2
timestamp 0
transform 1 0 2088 0 1 100
box -62 -62 112 112
use ntap_strip  right_3
timestamp 0
transform 1 0 2088 0 1 150
box -62 -62 112 112
<< labels >>
rlabel metal1 2030 79 2046 95 0 D
port 1 nsew
rlabel metal1 1011 151 1027 167 0 G
port 2 nsew
rlabel metal1 -8 79 8 95 0 S
port 3 nsew
rlabel metal1 -83 17 -67 33 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX -100 0 2138 200
string generated_by leaf/draw.tcl
<< end >>
