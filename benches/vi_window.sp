vi window thresholds, hysteresis and supply current with the bias cell's taps

* SUPPLIES
vip vdd_ip 0 {vdd}
vwindow vdd_window 0 {vdd}
voff vdd_off 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* BIAS AND ITS LOADS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpump_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xpump_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1

* INTEGRAL PATH
* The ramp stands for the integral pump charging Ci. It is written by the control section from
* the taps at the operating point: 10 mV/us within 40 mV of vlo and vhi, where a comparator delay
* of 100 ns moves a threshold by 1 mV, and 100 mV/us between them.
vramp ramp 0 pwl(0 0.15 1u 0.15)
xrvi ramp vi 0 rppd w=1u l=10u m=1 b=0

* WINDOW, ENABLED AND DISABLED
xwindow vdd_window 0 high vi vlo vhi vi_low vi_high vi_window
xwindow_off vdd_off 0 low vi vlo vhi off_low off_high vi_window

* CONTROLLER INPUTS
xload_low load_low vi_low vdd_bench 0 sg13g2_buf_1
xload_high load_high vi_high vdd_bench 0 sg13g2_buf_1
xload_off_low load_off_low off_low vdd_bench 0 sg13g2_buf_1
xload_off_high load_off_high off_high vdd_bench 0 sg13g2_buf_1

.option method=trap klu

.control
set num_threads=1
* RAMP
* Up from 0.15 V to 40 mV above vhi and back down to 40 mV below vlo
op
let low_tap = v(vlo)
let high_tap = v(vhi)
let margin = 0.04
let slow = 1e4
let fast = 1e5
compose levels values 0.15 0.15 0 0 0 0 0 0 0 0
let levels[2] = low_tap - margin
let levels[3] = low_tap + margin
let levels[4] = high_tap - margin
let levels[5] = high_tap + margin
let levels[6] = high_tap - margin
let levels[7] = low_tap + margin
let levels[8] = low_tap - margin
let levels[9] = 0.15
let times = levels*0
let times[1] = 1u
let k = 2
while k < 10
  let rate = fast
  if (k = 3) | (k = 5) | (k = 6) | (k = 8)
    let rate = slow
  end
  let times[k] = times[k-1] + abs(levels[k] - levels[k-1])/rate
  let k = k + 1
end
let shape = vector(20)
let k = 0
while k < 10
  let shape[2*k] = times[k]
  let shape[2*k + 1] = levels[k]
  let k = k + 1
end
alter @vramp[pwl] = shape
let tstop = times[9]
set tstop = "$&tstop"
tran 10n $tstop 0 20n
let half = v(vdd_ip)[0]/2
meas tran t_low_release when v(vi_low)=half fall=1 > /dev/null
meas tran t_high_set when v(vi_high)=half rise=1 > /dev/null
meas tran t_high_release when v(vi_high)=half fall=1 > /dev/null
meas tran t_low_set when v(vi_low)=half rise=1 > /dev/null
meas tran low_threshold_v find v(vi) at=t_low_set > /dev/null
meas tran low_release_v find v(vi) at=t_low_release > /dev/null
meas tran high_threshold_v find v(vi) at=t_high_set > /dev/null
meas tran high_release_v find v(vi) at=t_high_release > /dev/null
meas tran vlo_v find v(vlo) at=t_low_set > /dev/null
meas tran vhi_v find v(vhi) at=t_high_set > /dev/null
meas tran i_window avg i(vwindow) from=0 to=$tstop > /dev/null
meas tran i_off avg i(voff) from=0 to=$tstop > /dev/null
meas tran off_low_max max v(off_low) from=0 to=$tstop > /dev/null
meas tran off_high_max max v(off_high) from=0 to=$tstop > /dev/null

let low_offset_mv = 1000*(low_threshold_v - vlo_v)
let high_offset_mv = 1000*(high_threshold_v - vhi_v)
let low_hysteresis_mv = 1000*(low_release_v - low_threshold_v)
let high_hysteresis_mv = 1000*(high_threshold_v - high_release_v)
let window_current_ua = -1e6*i_window
let window_off_current_na = -1e9*i_off
let window_off_set = (off_low_max gt half) + (off_high_max gt half)
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "low_threshold_v = $&low_threshold_v"
echo "low_release_v = $&low_release_v"
echo "high_threshold_v = $&high_threshold_v"
echo "high_release_v = $&high_release_v"
echo "low_offset_mv = $&low_offset_mv"
echo "high_offset_mv = $&high_offset_mv"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "high_hysteresis_mv = $&high_hysteresis_mv"
echo "window_current_ua = $&window_current_ua"
echo "window_off_current_na = $&window_off_current_na"
echo "window_off_set = $&window_off_set"
.endc
.end
