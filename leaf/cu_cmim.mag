magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect -190 -190 190 190
<< mimcap >>
rect -130 100 130 130
rect -130 -100 -100 100
rect 100 -100 130 100
rect -130 -130 130 -100
<< mimcapcontact >>
rect -100 -100 100 100
<< metal6 >>
rect -130 100 130 130
rect -130 -100 -100 100
rect 100 -100 130 100
rect -130 -130 130 -100
<< labels >>
rlabel metal6 -20 -20 20 20 0 TOP
port 1 nsew
rlabel metal5 -190 -190 -150 -150 0 BOT
port 2 nsew
<< properties >>
string FIXED_BBOX -190 -190 190 190
string generated_by leaf/draw.tcl
<< end >>
