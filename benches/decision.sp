decision: comparator decision time in sar_front at +0.5 and -0.5 LSB

.param vref_level = 3.3
.param vcm_level = 1.65
.param start = 50n
.param hold = 300n
.param settle = 200n
.param track = 500n
.param edge = 3n
.param conversion = {track + settle + t_cycle}
.param change = {track + settle + t_decide}
.param ramp = 200n

.include $ROOT/sizing/sar_front.sizes

* Supplies and bias
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vvcm vcm 0 {vcm_level}
ibias vdd ibias {cmp_ibias}

* Phases. Each conversion tracks, settles and takes one decision with every
* group parked at VCM. The input moves while the comparator resets. The
* inputs are held levels, which the switches track in 500 ns where a
* conversion gives t_track.
vsample sample 0 pulse(0 {vdd} {hold} {edge} {edge} {track - edge} {conversion})
vclock cmpclk clockstart pulse(0 {vdd} {hold + track + settle} {edge} {edge} {t_decide - edge} {conversion})
ven en 0 0
vdir dir 0 0

* CMPCLK starts high and falls early in the short hold phase, so that the
* bench opens as after a decision. The tail node floats while CMPCLK is low.
* From the DC operating point it sat at 2.5 V before the first decision at
* ff, where a decision leaves it near 1.1 V, and that decision came 2.2 ns
* slow.
vclockstart clockstart 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)

* Inputs at +0.5 LSB for the first conversion and -0.5 LSB for the second
.param quarter = {lsb / 4}
vinp vinp 0 pwl(0 {vcm_level + quarter} {hold + change} {vcm_level + quarter}
+ {hold + change + ramp} {vcm_level - quarter})
vinn vinn 0 pwl(0 {vcm_level - quarter} {hold + change} {vcm_level - quarter}
+ {hold + change + ramp} {vcm_level + quarter})

xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk
+ en en en en en en en en en en en
+ dir dir dir dir dir dir dir dir dir dir dir
+ outp outn sar_front

* Wiring to the SAR logic
cloadp outp 0 10f
cloadn outn 0 10f

* DC path for the held top plates. At t = 0 the sampling switches are off,
* and with only their leakage to hold the plates every gmin and source
* stepping method failed at ss. 1 Tohm on a plate's 11.8 pF is 11.8 s, so
* over this bench it moves a plate held 1.5 V from VCM by under 1 uV, and
* one held at 0.5 LSB by far less.
rbleedp xdut.vtop_p vcm 1e12
rbleedn xdut.vtop_n vcm 1e12

* The run stops once CMPCLK has fallen after the second decision.
.csparam stop = {hold + conversion + track + settle + t_decide + 2 * edge}

.control
set num_threads=1

* The decision rests on a difference of a few hundred microvolts between
* nodes near 1.65 V, while ngspice's Newton tolerance is reltol times the
* node voltage. With reltol=1e-4 and steps of up to 5 ns both decisions came
* out the wrong way at ff, and with steps of up to 20 ns at tt too. Steps of
* at most 2 ns gave the right sense at every corner, and reltol=1e-5 with
* steps of up to 10 ns gave the same times within 0.2 ns at ff.
option reltol=1e-5

* Go straight to gmin stepping for the operating point. The direct
* iteration fails at every corner, and at ff SPARSE kept the ordering it
* chose there, with nine times the fill-in of tt and ss. The run took 2.4
* times as long.
option noopiter

save v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
tran 1n $&stop 0 10n

set wr_singlescale
set wr_vecnames
wrdata decision.data v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
.endc

.end
