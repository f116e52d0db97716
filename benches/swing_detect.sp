Swing detector rising and falling thresholds, response times, tank load and supply current

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* ENABLE
* Each run sets the level before and after 2 ns with alter.
ven en_src 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd})
ren en_src en_in 50
xen_buffer en en_in vdd_bench 0 sg13g2_buf_1

* TANK
* A differential sine at 2.44 GHz around 0.5 V, each side through half the tank's parallel
* resistance. The differential amplitude is v(amp), which each run sets with alter.
* The tank's common mode is not flat: it dips at each peak of the swing and rises at each zero
* crossing. In the oscillator's own runs (benches/vco_amplitude.sp at tt and ss_hot, and at ss,
* -40 C and 1.14 V at code 3) the dip at the peaks is 3.4 to 5.1% of the differential peak and
* the rise 4.1 to 6.6%. The detector's pair conducts at the peaks, so it sees the dip. The drive
* carries that ripple as a 2f0 cosine of 3% of the differential amplitude, which puts this
* bench's rising threshold at ss, -40 C and 1.14 V where the oscillator's own run found it
* (ok low at 0.688 V and high at 0.694 V on the cell before the replica offset was set with it).
.param cm=0.5 ripple=0.03 freq=2.44e9
vamp amp 0 pwl(0 0.65 1u 0.65)
bdrive_p drive_p 0 v = {cm} + {ripple}*v(amp)*cos(12.566370614*{freq}*time) + 0.5*v(amp)*sin(6.283185307*{freq}*time)
bdrive_n drive_n 0 v = {cm} + {ripple}*v(amp)*cos(12.566370614*{freq}*time) - 0.5*v(amp)*sin(6.283185307*{freq}*time)
vac_p drive_p source_p dc 0 ac 0.5
vac_n drive_n source_n dc 0 ac -0.5
rtank_p source_p outp 250
rtank_n source_n outn 250

* DETECTOR AND ITS FLOP
xdut vdd_ip 0 en outp outn ok swing_detect
xflop flop_q flop_qn low ok high vdd_bench 0 sg13g2_dfrbp_1

* The mismatch row needs the rising threshold alone, and sets full=0 to leave out the rest.
.param full=1
.csparam full_value={full}

.option method=trap

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
* Vectors made before the first analysis sit in the constant plot, so every run can read them.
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
let swing_load_ff = 0
let swing_threshold_v = 0
let swing_current_ua = 0
let current_off_ua = 0
let swing_off = 0
let current_idle_ua = 0
let t_en = 1e-3
let t_fall = 1e-3
let t_rise = 1e-3

* LOAD ON EACH TANK SIDE
op
let half = 0.5*v(vdd_ip)
let current_idle_ua = -1e6*i(vip)
ac lin 1 2.44e9 2.44e9
let c_p = imag(i(vac_p)/v(outp))/(6.283185307*2.44e9)
let c_n = imag(i(vac_n)/v(outn))/(6.283185307*2.44e9)
let swing_load_ff = 1e15*real(c_p)
if real(c_n) gt real(c_p)
  let swing_load_ff = 1e15*real(c_n)
end

* RISING THRESHOLD
* Each run starts from the operating point with en high and reads ok after 40 ns. Eight runs over
* 0.45 to 0.85 V take the source amplitude to 1.6 mV. A threshold outside that range prints the
* peak of the nearest run, which fails the row. A run stops where ok crosses half the supply,
* since the hysteresis then holds it high, and one that stops before 25 ns takes its peak over
* the whole run. Steps of up to 24 ps gave the same threshold as 16 ps at tt, and steps of up to
* 40 ps (ten a cycle) moved it by 0.03 mV against 24 ps, with every run of the bisection ending
* on the same side.
* The amplitude is set with alter, since alterparam needs a reset, which reads the kit's models
* again on every run.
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
  tran 16p 40n 0 40p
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

echo "swing_threshold_v = $&swing_threshold_v"

if full_value > 0

* EN LOW
* A swing of 1 V must leave ok low. Steps of up to 40 ps gave the same current as 24 ps.
alter @ven[pwl] = [ 0 0 2n 0 2.1n 0 ]
alter @vamp[pwl] = [ 0 1.0 1u 1.0 ]
delete all
tran 16p 30n 0 40p
meas tran ok_max max v(ok) from=5n to=30n > /dev/null
meas tran i_off avg i(vip) from=10n to=30n > /dev/null
if ok_max gt half
  let swing_off = 1
end
let current_off_ua = -1e6*i_off

* RESPONSE TIMES
* en rises at 2 ns with the swing 30 mV above the rising threshold, the swing falls 30 mV
* below it at 200 ns and rises again at 260 ns. Each time is that of the last edge of ok in
* its window, and a window that ends with ok wrong counts as 1 ms. Steps of up to 24 ps moved
* each time by 0.03 ns at most against 16 ps, at tt. Steps of 40 ps moved the time from en by
* 0.08 ns, which the model's fitted delay would carry, so this run keeps 24 ps. The falling and
* rising responses took 25 ns or less at every corner, so their windows are 60 ns long.
let above = source_rise + 0.03
let below = source_rise - 0.03
let en_high = 2*half
let fall_start = 200n
let fall_end = fall_start + 0.1n
let rise_start = 260n
let rise_end = rise_start + 0.1n
alter @ven[pwl] = [ 0 0 2n 0 2.1n $&en_high ]
alter @vamp[pwl] = [ 0 $&above $&fall_start $&above $&fall_end $&below $&rise_start $&below $&rise_end $&above ]
tran 16p 320n 0 24p
meas tran t_en when v(ok)=half rise=last from=2n to=200n > /dev/null
meas tran t_fall when v(ok)=half fall=last from=200n to=260n > /dev/null
meas tran t_rise when v(ok)=half rise=last from=260n to=320n > /dev/null
meas tran ok_en find v(ok) at=199n > /dev/null
meas tran ok_fall find v(ok) at=259n > /dev/null
meas tran ok_rise find v(ok) at=319n > /dev/null
meas tran i_on avg i(vip) from=290n to=320n > /dev/null
let time_en_ns = 1e9*(t_en - 2.1e-9)
let time_fall_ns = 1e9*(t_fall - 200e-9)
let time_rise_ns = 1e9*(t_rise - 260e-9)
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
let swing_current_ua = -1e6*i_on
if current_idle_ua gt swing_current_ua
  let swing_current_ua = current_idle_ua
end

echo "swing_load_ff = $&swing_load_ff"
echo "swing_current_ua = $&swing_current_ua"
echo "swing_ok_time_ns = $&swing_ok_time_ns"
echo "swing_off = $&swing_off"
echo "time_en_ns = $&time_en_ns"
echo "time_fall_ns = $&time_fall_ns"
echo "time_rise_ns = $&time_rise_ns"
echo "current_off_ua = $&current_off_ua"
end
.endc
.end
