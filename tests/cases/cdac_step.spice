cdac_step: the 512 group to VREF, the 1 group to VSS, then both back to VCM

.param vdd = 3.3
.include $ROOT/sizing/sar_front.sizes

* Timing of the three moves
.param up_512 = 100n
.param down_1 = 1.1u
.param reset = 2.1u
.param edge = 1n
.csparam up_512 = {up_512}
.csparam down_1 = {down_1}
.csparam reset = {reset}
.csparam edge = {edge}

* An eighth of an LSB on one side is a quarter of an LSB differential
.csparam band = {lsb / 8}

* The top plate floats in the DAC, so the leak only sets its DC level.
* chgtol stays at its default, since 1e-20 stops the run with a time step
* too small when the 1 group's slow decode edge starts.
.options reltol=1e-6 vntol=1e-9
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd / 2}
cpar top 0 {cdac_cpar}
rleak top vcm 1e10

ven10 en10 0 pwl(0 0 {up_512} 0 {up_512 + edge} {vdd} {reset} {vdd} {reset + edge} 0)
vup10 up10 0 {vdd}
ven0 en0 0 pwl(0 0 {down_1} 0 {down_1 + edge} {vdd} {reset} {vdd} {reset + edge} 0)
vup0 up0 0 0
vlow low 0 0

xdut top en0 low low low low low low low low low en10
+ up0 low low low low low low low low low up10 vref vcm vdd 0 cdac

.control
set num_threads=1
tran 0.5n 3.1u

* Levels before each move and at its end
meas tran level_start find v(top) at=90n
meas tran level_512 find v(top) at=1.09u
meas tran level_1 find v(top) at=2.09u
meas tran level_reset find v(top) at=3.09u
let step_512_mv = (level_512 - level_start) * 1e3
let step_1_uv = (level_1 - level_512) * 1e6
let reset_mv = (level_reset - level_1) * 1e3

* Settling to the band around each end level, from the middle of the edge
let error_512 = abs(v(top) - level_512)
let error_1 = abs(v(top) - level_1)
let error_reset = abs(v(top) - level_reset)
meas tran last_512 when error_512=$&band cross=last from=$&up_512 to=1.09u
meas tran last_1 when error_1=$&band cross=last from=$&down_1 to=2.09u
meas tran last_reset when error_reset=$&band cross=last from=$&reset to=3.09u
let settle_512_ns = (last_512 - up_512 - edge / 2) * 1e9
let settle_1_ns = (last_1 - down_1 - edge / 2) * 1e9
let settle_reset_ns = (last_reset - reset - edge / 2) * 1e9

* Charge of the whole sequence from each supply
meas tran charge_vref integ i(vvref) from=0 to=3.09u
meas tran charge_vdd integ i(vvdd) from=0 to=3.09u
let vref_pc = -charge_vref * 1e12
let vdd_pc = -charge_vdd * 1e12
print step_512_mv step_1_uv reset_mv settle_512_ns settle_1_ns settle_reset_ns vref_pc vdd_pc
.endc

.end
