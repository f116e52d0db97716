Swing detector rising threshold and response time for the model's fit

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* ENABLE
* en0 is the level before 2 ns and en1 the level after it.
.param en0={vdd} en1={vdd}
ven en_src 0 pwl(0 {en0} 2n {en0} 2.1n {en1})
ren en_src en_in 50
xen_buffer en en_in vdd_bench 0 sg13g2_buf_1

* TANK
* The drive is that of the detector's sign-off bench, a differential sine at 2.44 GHz around
* 0.5 V with a 2f0 common-mode ripple of 3% of the differential amplitude, each side through half
* the tank's parallel resistance. The amplitude steps from a0 to a1 at t1 and to a2 at t2.
* The zero-volt sources stand where the sign-off bench has its AC drive, so that both decks
* solve the same circuit.
.param cm=0.5 ripple=0.03 freq=2.44e9 a0=0.65 a1=0.65 a2=0.65 t1=100n t2=200n
vamp amp 0 pwl(0 {a0} {t1} {a0} {t1+0.1n} {a1} {t2} {a1} {t2+0.1n} {a2})
bdrive_p drive_p 0 v = {cm} + {ripple}*v(amp)*cos(12.566370614*{freq}*time) + 0.5*v(amp)*sin(6.283185307*{freq}*time)
bdrive_n drive_n 0 v = {cm} + {ripple}*v(amp)*cos(12.566370614*{freq}*time) - 0.5*v(amp)*sin(6.283185307*{freq}*time)
vac_p drive_p source_p 0
vac_n drive_n source_n 0
rtank_p source_p outp 250
rtank_n source_n outn 250

* DETECTOR AND ITS FLOP
xdut vdd_ip 0 en outp outn ok swing_detect
xflop flop_q flop_qn low ok high vdd_bench 0 sg13g2_dfrbp_1

.option method=trap

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
let half = 0
let bracket_low = 0
let bracket_high = 0
let mid = 0
let peak_low = 0
let peak_high = 0
let trial = 0
let source_rise = 0
let above = 0
let below = 0
let swing_threshold_v = 0
let t_en = 1e-3
let t_fall = 1e-3
let t_rise = 1e-3

op
let half = 0.5*v(vdd_ip)

* RISING THRESHOLD
* The bisection of the sign-off bench, run for run, so that both give the same threshold.
let bracket_low = 0.45
let bracket_high = 0.85
let peak_low = 0
let peak_high = 10
let trial = 0
while trial < 8
  let mid = (bracket_low + bracket_high)/2
  alter @vamp[pwl] = [ 0 $&mid 1u $&mid ]
  delete all
  stop when v(ok) > $&half
  tran 16p 40n 0 24p
  let diff = v(outp) - v(outn)
  let tlast = time[length(time) - 1]
  if tlast gt 25n
    meas tran peak max diff from=20n to=$&tlast > /dev/null
  else
    let peak = vecmax(diff)
  end
  let ok_end = v(ok)[length(time) - 1]
  if ok_end gt half
    let bracket_high = mid
    let peak_high = peak
  else
    let bracket_low = mid
    let peak_low = peak
  end
  let trial = trial + 1
end
let swing_threshold_v = (peak_low + peak_high)/2
if peak_low = 0
  let swing_threshold_v = peak_high
end
if peak_high = 10
  let swing_threshold_v = peak_low
end
let source_rise = (bracket_low + bracket_high)/2

* RESPONSE TIMES
* en rises at 2 ns with the swing 30 mV above the rising threshold, the swing falls 30 mV below
* it at 200 ns and rises again at 240 ns. The fall and the rise take 12 to 23 ns at the three
* corners, so each gets 40 ns. A window that ends with ok wrong counts as 1 ms, which the fit
* refuses.
let above = source_rise + 0.03
let below = source_rise - 0.03
alterparam en0 = 0
alterparam a0 = $&above
alterparam a1 = $&below
alterparam a2 = $&above
alterparam t1 = 200n
alterparam t2 = 240n
reset
delete all
tran 16p 280n 0 16p
meas tran t_en when v(ok)=half rise=last from=2n to=200n > /dev/null
meas tran t_fall when v(ok)=half fall=last from=200n to=240n > /dev/null
meas tran t_rise when v(ok)=half rise=last from=240n to=280n > /dev/null
meas tran ok_en find v(ok) at=199n > /dev/null
meas tran ok_fall find v(ok) at=239n > /dev/null
meas tran ok_rise find v(ok) at=279n > /dev/null
let time_en_ns = 1e9*(t_en - 2.1e-9)
let time_fall_ns = 1e9*(t_fall - 200e-9)
let time_rise_ns = 1e9*(t_rise - 240e-9)
if ok_en lt half
  let time_en_ns = 1e6
end
if ok_fall gt half
  let time_fall_ns = 1e6
end
if ok_rise lt half
  let time_rise_ns = 1e6
end
let swing_ok_time_ns = time_en_ns
if time_fall_ns gt swing_ok_time_ns
  let swing_ok_time_ns = time_fall_ns
end
if time_rise_ns gt swing_ok_time_ns
  let swing_ok_time_ns = time_rise_ns
end

echo "swing_threshold_v = $&swing_threshold_v"
echo "swing_ok_time_ns = $&swing_ok_time_ns"
echo "time_en_ns = $&time_en_ns"
echo "time_fall_ns = $&time_fall_ns"
echo "time_rise_ns = $&time_rise_ns"
.endc
.end
