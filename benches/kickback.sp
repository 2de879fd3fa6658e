kickback: comparator kickback on the sar_front top plates

.param vref_level = 3.3
.param vcm_level = 1.65
.param start = 50n
.param hold = 300n
.param settle = 200n
.param track = 500n
.param edge = 3n
.param conversion = {track + settle + 2 * t_cycle}
.param change = {track + settle + t_cycle + t_decide}
.param ramp = 200n

.include $ROOT/sizing/sar_front.sizes

* Supplies and bias
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vvcm vcm 0 {vcm_level}
ibias vdd ibias {cmp_ibias}

* Phases. Each conversion takes a decision on its held input with every
* group parked at VCM, and at the two ends of the range a second one, so
* that what the first decision leaves on the plates shows at the second. The
* input moves while the comparator resets after the second cycle. The clock
* sources in series give one pulse each, and the second ones start in the
* third conversion. The inputs are held levels, which the switches track in
* 500 ns where a conversion gives t_track.
vsample sample 0 pulse(0 {vdd} {hold} {edge} {edge} {track - edge} {conversion})
vclockfirst cmpclk clocksecond pulse(0 {vdd} {hold + track + settle} {edge} {edge} {t_decide - edge} {conversion})
vclocksecond clocksecond clockstart pulse(0 {vdd} {hold + 2 * conversion + track + settle + t_cycle} {edge} {edge} {t_decide - edge} {conversion})
ven en 0 0
vdir dir 0 0

* CMPCLK starts high and falls early in the short hold phase, so that the
* bench opens as after a decision. The tail node floats while CMPCLK is low,
* and from the DC operating point the first decision at ff came 2.2 ns slow.
vclockstart clockstart 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)

* Inputs, one level a conversion: +0.5 LSB, -0.5 LSB, then the two ends of
* the input range
.param quarter = {lsb / 4}
.param first = {hold + change}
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

* DC path for the held top plates. At t = 0 the sampling switches are off,
* and with only their leakage to hold the plates every gmin and source
* stepping method failed at ss. From ngspice's transient fallback the held
* plates at ss then drifted by about 90 uV in each comparator cycle, and the
* error left after full scale read 0.052 LSB where it reads 0.001 LSB or
* less from a converged operating point. 1 Tohm on a plate's 11.8 pF is
* 11.8 s, so over this bench it moves a plate held 1.5 V from VCM by about
* 2 uV, and between the two decisions at full scale by 0.08 uV.
rbleedp xdut.vtop_p vcm 1e12
rbleedn xdut.vtop_n vcm 1e12

* The run stops once CMPCLK has fallen after the last decision.
.csparam stop = {hold + 3 * conversion + track + settle + t_cycle + t_decide + 2 * edge}

.control
set num_threads=1

* The same tolerance and operating point as the decision bench
option reltol=1e-5
option noopiter

* Steps of at most 5 ns here, where the decision bench takes 10 ns. With
* the switch's plate at 7.35 um and steps of up to 10 ns, the run at ff
* stopped in the second decision at +3.0 V with a time step too small at
* node ibias, and with 5 ns every decision came out within 0.1 ns of the
* runs that got through.
save v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
tran 1n $&stop 0 5n

set wr_singlescale
set wr_vecnames
wrdata kickback.data v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)
.endc

.end
