decision: comparator decision time in sar_front at +0.5 and -0.5 LSB

.param vref_level = 3.3
.param vcm_level = 1.65
.param settle = 200n
.param edge = 3n
.param conversion = {1 / fs}
.param hold = {conversion - t_track}
.param change = {conversion - 500n}
.param ramp = 200n

.include $ROOT/sizing/sar_front.sizes

* Supplies and bias
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vvcm vcm 0 {vcm_level}
ibias vdd ibias {cmp_ibias}

* Phases. The bench opens with a hold phase, so that the bootstrap
* capacitor is full, and drops its first conversion. Each conversion tracks,
* settles and takes one decision with every group parked at VCM.
vsample sample 0 pulse(0 {vdd} {hold} {edge} {edge} {t_track - edge} {conversion})
vclock cmpclk 0 pulse(0 {vdd} {hold + t_track + settle} {edge} {edge} {t_decide - edge} {conversion})
ven en 0 0
vdir dir 0 0

* Inputs at +0.5 LSB for the dropped and the second conversion, and at
* -0.5 LSB for the third
.param quarter = {lsb / 4}
vinp vinp 0 pwl(0 {vcm_level + quarter} {hold + conversion + change} {vcm_level + quarter}
+ {hold + conversion + change + ramp} {vcm_level - quarter})
vinn vinn 0 pwl(0 {vcm_level - quarter} {hold + conversion + change} {vcm_level - quarter}
+ {hold + conversion + change + ramp} {vcm_level + quarter})

xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk
+ en en en en en en en en en en en
+ dir dir dir dir dir dir dir dir dir dir dir
+ outp outn sar_front

* Wiring to the SAR logic
cloadp outp 0 10f
cloadn outn 0 10f

.csparam stop = {hold + 2 * conversion + t_track + settle + t_cycle}

.control
set num_threads=1

* The decision rests on a difference of a few hundred microvolts between
* nodes near 1.65 V, while ngspice's Newton tolerance is reltol times the
* node voltage. With reltol=1e-4 and steps of up to 5 ns both decisions came
* out the wrong way at ff, and with steps of up to 20 ns at tt too. Steps of
* at most 2 ns gave the right sense at every corner, and reltol=1e-5 with
* steps of up to 10 ns gave the same times within 0.2 ns at ff.
option reltol=1e-5
save v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
tran 1n $&stop 0 10n

set wr_singlescale
set wr_vecnames
wrdata decision.data v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
.endc

.end
