kickback: comparator kickback on the sar_front top plates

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

* Phases. The bench opens with a hold phase and drops its first
* conversion. Each conversion takes two decisions on its held input with
* every group parked at VCM, so that what the first decision leaves on the
* plates shows at the second. The two clock sources in series give one
* pulse each.
vsample sample 0 pulse(0 {vdd} {hold} {edge} {edge} {t_track - edge} {conversion})
vclockfirst cmpclk clocksecond pulse(0 {vdd} {hold + t_track + settle} {edge} {edge} {t_decide - edge} {conversion})
vclocksecond clocksecond 0 pulse(0 {vdd} {hold + t_track + settle + t_cycle} {edge} {edge} {t_decide - edge} {conversion})
ven en 0 0
vdir dir 0 0

* Inputs, one level a conversion: +0.5 LSB for the dropped and the second
* conversion, -0.5 LSB, then the two ends of the input range
.param quarter = {lsb / 4}
.param first = {hold + conversion + change}
vinp vinp 0 pwl(0 {vcm_level + quarter} {first} {vcm_level + quarter}
+ {first + ramp} {vcm_level - quarter} {first + conversion} {vcm_level - quarter}
+ {first + conversion + ramp} {vin_high} {first + 2 * conversion} {vin_high}
+ {first + 2 * conversion + ramp} {vin_low})
vinn vinn 0 pwl(0 {vcm_level - quarter} {first} {vcm_level - quarter}
+ {first + ramp} {vcm_level + quarter} {first + conversion} {vcm_level + quarter}
+ {first + conversion + ramp} {vin_low} {first + 2 * conversion} {vin_low}
+ {first + 2 * conversion + ramp} {vin_high})

xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk
+ en en en en en en en en en en en
+ dir dir dir dir dir dir dir dir dir dir dir
+ outp outn sar_front

* Wiring to the SAR logic
cloadp outp 0 10f
cloadn outn 0 10f

.csparam stop = {hold + 4 * conversion + t_track + settle + 2 * t_cycle}

.control
set num_threads=1

* The same tolerance and step limit as the decision bench, which keep each
* decision of the right sense
option reltol=1e-5
save v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
tran 1n $&stop 0 10n

set wr_singlescale
set wr_vecnames
wrdata kickback.data v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
.endc

.end
