offset: input-referred offset of the comparator in sar_front by bisection

.param vref_level = 3.3
.param vcm_level = 1.65
.param start = 50n
.param hold = 300n
.param settle = 200n
.param track = 500n
.param edge = 3n
.param conversion = {track + settle + t_cycle}
.param steps = 9
.param range = 64m

* The held differential steps in this window, late in CMPCLK's high phase
* when the decision has long been made.
.param window = 50n
.param update = {t_decide - window - 20n}

.include $ROOT/sizing/sar_front.sizes

* Supplies and bias
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vvcm vcm 0 {vcm_level}
ibias vdd ibias {cmp_ibias}

* Phases. Each conversion tracks, settles and takes one decision with every
* group parked at VCM, as in the decision bench.
vsample sample 0 pulse(0 {vdd} {hold} {edge} {edge} {track - edge} {conversion})
vclock cmpclk clockstart pulse(0 {vdd} {hold + track + settle} {edge} {edge} {t_decide - edge} {conversion})
ven en 0 0
vdir dir 0 0

* CMPCLK starts high and falls early in the hold phase, so that the bench
* opens as after a decision.
vclockstart clockstart 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)

* Bisection on the differential input, from 0 in steps of range/2, range/4
* and so on. The level integrates a current that the winning output sets
* during the update window, down after OUTP and up after OUTN.
*
* One transient takes every step. A new transient for each step after
* alterparam and reset cost a new operating point each time, about 20 s
* where a sample falls back to ngspice's transient operating point, and
* gave offsets of -19.6 mV and -36.1 mV on the first two samples, far from
* their pairs' threshold differences of -8.2 mV and +5.6 mV.
*
* 1 Tohm gives the level its operating point and moves it by under 1 uV
* over the run.
.param level_cap = 1p
vwindow window 0 pulse(0 1 {hold + track + settle + update} 1n 1n {window - 1n} {conversion})
clevel level 0 {level_cap}
bstep 0 level i = {level_cap * range / window} * pow(0.5, floor((time - hold - track - settle) / {conversion}) + 1)
+ * v(window) * (v(outn) - v(outp)) / {vdd}
rlevel level 0 1e12
einp vinp vcm level 0 0.5
einn vinn vcm level 0 -0.5

xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk
+ en en en en en en en en en en en
+ dir dir dir dir dir dir dir dir dir dir dir
+ outp outn sar_front

* Wiring to the SAR logic
cloadp outp 0 10f
cloadn outn 0 10f

* DC path for the held top plates, as in the decision bench. Without it
* the operating point fails at ss.
rbleedp xdut.vtop_p vcm 1e12
rbleedn xdut.vtop_n vcm 1e12

* The run stops once CMPCLK has fallen after the last decision.
.csparam stop = {hold + (steps - 1) * conversion + track + settle + t_decide + 2 * edge}

.control
set num_threads=1

* Same tolerance, step limit and operating point as the decision bench,
* whose comments give the reasons.
option reltol=1e-5
option noopiter

save v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n) v(level)
tran 1n $&stop 0 10n

set wr_singlescale
set wr_vecnames
wrdata offset.data v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n) v(level)
.endc

.end
