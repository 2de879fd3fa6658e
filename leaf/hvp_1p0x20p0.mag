magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -77 -62 2115 262
<< hvpmos >>
rect 19 37 2019 137
<< hvpdiff >>
rect -15 129 19 137
rect -15 45 -8 129
rect 8 45 19 129
rect -15 37 19 45
rect 2019 129 2053 137
rect 2019 45 2030 129
rect 2046 45 2053 129
rect 2019 37 2053 45
<< hvpdiffc >>
rect -8 45 8 129
rect 2030 45 2046 129
<< poly >>
rect 19 167 2019 174
rect 19 151 1011 167
rect 1027 151 2019 167
rect 19 137 2019 151
rect 19 19 2019 37
<< polycont >>
rect 1011 151 1027 167
<< metal1 >>
rect 1006 167 1032 181
rect 1006 151 1011 167
rect 1027 151 1032 167
rect 1006 146 1032 151
rect -8 129 8 134
rect -8 40 8 45
rect 2030 129 2046 134
rect 2030 40 2046 45
<< labels >>
rlabel metal1 2030 79 2046 95 0 D
port 1 nsew
rlabel metal1 1011 151 1027 167 0 G
port 2 nsew
rlabel metal1 -8 79 8 95 0 S
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 2038 200
string generated_by leaf/draw.tcl
<< end >>
