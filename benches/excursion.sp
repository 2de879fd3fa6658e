excursion: bottom plates of both DACs over a full-scale conversion of each sign

.param vref_level = 3.3
.param vcm_level = 1.65

* Differential inputs. The positive conversion comes first, since the
* bootstrap plate fills at the operating point in hold.
.param vin_pos = 2.9
.param vin_neg = -2.9
.param change = 9.5u
.param ramp = 0.2u

.include $ROOT/sizing/sar_front.sizes
.include $ROOT/benches/sar_logic.inc

* Supplies and bias
vvdd vdd 0 {vdd}
vvref vref 0 {vref_level}
vvcm vcm 0 {vcm_level}
ibias vdd ibias {cmp_ibias}

* Master clock
vclock clock 0 pulse(0 {vdd} 0 1n 1n 49n 100n)

* Inputs around VCM
vinp vinp 0 pwl(0 {vcm_level + vin_pos / 2} {change} {vcm_level + vin_pos / 2} {change + ramp} {vcm_level + vin_neg / 2})
vinn vinn 0 pwl(0 {vcm_level - vin_pos / 2} {change} {vcm_level - vin_pos / 2} {change + ramp} {vcm_level - vin_neg / 2})

xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ dir0 dir1 dir2 dir3 dir4 dir5 dir6 dir7 dir8 dir9 dir10
+ outp outn sar_front

* A shunt of 1e12 ohm on every node gives the floating top plates and the
* decode's stack nodes a path at the operating point. Without it, or with
* 1e13 ohm, the operating point failed at ss. It drifts a floating top
* plate by about 0.2 mV a microsecond, far below the excursions.
.option rshunt=1e12

.control
set num_threads=1
tran 10n 20.5u

* Codes, as in smoke_sar_front
let threshold = 1.65
let code = -1087.5
let code = code + (v(code0) gt threshold) + 2 * (v(code1) gt threshold) + 4 * (v(code2) gt threshold)
let code = code + 8 * (v(code3) gt threshold) + 16 * (v(code4) gt threshold) + 32 * (v(code5) gt threshold)
let code = code + 64 * (v(code6) gt threshold) + 128 * (v(code7) gt threshold) + 256 * (v(code8) gt threshold)
let code = code + 512 * (v(code9) gt threshold) + 1024 * (v(code10) gt threshold) + 2048 * (v(code11) gt threshold)
meas tran code_pos find code when v(done)=1.65 rise=1
meas tran code_neg find code when v(done)=1.65 rise=2

* Windows of each conversion, from the end of its track to the next
* reset, and of the reset itself, which starts with SAMPLE at 10 us and
* 20 us. Outside its window a plate is lifted far inside the rails.
let outside_pos = ((time lt 1.9u) | (time ge 10u)) * 100
let outside_reset_pos = ((time lt 10u) | (time gt 11u)) * 100
let outside_neg = ((time lt 11.9u) | (time ge 20u)) * 100
let outside_reset_neg = (time lt 20u) * 100

* Excursion of each plate past the nearer rail, VSS or VREF, positive when
* past
foreach group 0 1 2 3 4 5 6 7 8 9 10
  let past_p = abs(v(xdut.xcdac_p.b$group) - v(vref) / 2) - v(vref) / 2
  let past_n = abs(v(xdut.xcdac_n.b$group) - v(vref) / 2) - v(vref) / 2
  let conversion_pos_p = vecmax(past_p - outside_pos)
  let conversion_pos_n = vecmax(past_n - outside_pos)
  let reset_pos_p = vecmax(past_p - outside_reset_pos)
  let reset_pos_n = vecmax(past_n - outside_reset_pos)
  let conversion_neg_p = vecmax(past_p - outside_neg)
  let conversion_neg_n = vecmax(past_n - outside_neg)
  let reset_neg_p = vecmax(past_p - outside_reset_neg)
  let reset_neg_n = vecmax(past_n - outside_reset_neg)
  echo "conversion_pos_p$group = $&conversion_pos_p"
  echo "conversion_pos_n$group = $&conversion_pos_n"
  echo "reset_pos_p$group = $&reset_pos_p"
  echo "reset_pos_n$group = $&reset_pos_n"
  echo "conversion_neg_p$group = $&conversion_neg_p"
  echo "conversion_neg_n$group = $&conversion_neg_n"
  echo "reset_neg_p$group = $&reset_neg_p"
  echo "reset_neg_n$group = $&reset_neg_n"
end

.endc

.end
