Static phase error of the PFD and both pumps at the loop codes, found by a skew search on the integral charge

.param skew=0 tref=12.5n tedge=100p tstart=2n
.param settle=1 count=2 coarse_count=1 vi_start=0.63 vi_share=0 vtank=0.46 maxstep=400p slope_guess=6.4 enough=60p
.param spur_settle=6 spur_cycles=0 spur_step=100p
.csparam tref_value={tref}
.csparam tedge_value={tedge}
.csparam vdd_value={vdd}
.csparam tstart_value={tstart}
.csparam settle_value={settle}
.csparam count_value={count}
.csparam coarse_count_value={coarse_count}
.csparam enough_value={enough}
.csparam maxstep_value={maxstep}
.csparam slope_guess_value={slope_guess}
.csparam spur_settle_value={spur_settle}
.csparam spur_cycles_value={spur_cycles}
.csparam spur_step_value={spur_step}

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* REFERENCE AND DIVIDER EDGES
* Both come from 50 ohm sources with 100 ps edges through kit buffers. skew delays the divider.
vref_src ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv_src div_src 0 pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref_in 50
rdiv div_src div_in 50
xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4
xdiv_buffer div div_in vdd_bench 0 sg13g2_buf_4

* BIAS, PFD AND PUMPS
* Ip code 25 and Ii code 5, force 00 and no trim unit. The trim now sets about 18 at tt, and the
* spur bench, which runs this deck, keeps the larger proportional ripple of code 25.
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpfd vdd_ip 0 ref div up upb dn dnb late pfd
xprop vdd_ip 0 up upb dn dnb high low low high high low low low high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb high low high low low low high vlo vmid vhi vi ibias_i pump_int

* LOADS
* vp and vi drive the varactor pairs of the bank in band 8. The tank is held at its common mode
* by a source, so the varactors see their DC bias but not the swing of the oscillator.
xbank outp outn low low low high vp vi vgate 0 vco_bank
vtank_p outp 0 {vtank}
vtank_n outn 0 {vtank}
xwindow vdd_ip 0 high vi vlo vhi vi_low vi_high vi_window
xlate_load late_q late vdd_bench 0 sg13g2_buf_1
xlow_load low_q vi_low vdd_bench 0 sg13g2_buf_1
xhigh_load high_q vi_high vdd_bench 0 sg13g2_buf_1

* START
* The PFD starts in its reset state and vi from near its locked level. A vi_share above zero starts
* vi at that share of the supply instead, where the window's taps lie (0.25 for vlo, 0.75 for vhi).
.ic v(vi)={vi_share > 0 ? vi_share*vdd : vi_start}
.ic v(xpfd.up_x)=0 v(xpfd.up_y)={vdd} v(xpfd.qup)=0
.ic v(xpfd.dn_x)=0 v(xpfd.dn_y)={vdd} v(xpfd.qdn)=0
.ic v(xpfd.both_b)={vdd} v(xpfd.both_rc)={vdd} v(xpfd.rst)=0

* A cycle moves vi by about 7 uV for each ps of skew. With reltol at 1e-4 the steps keep vi to
* about 1 uV a cycle, while the default reltol gave errors of tens of uV. A reltol of 2e-4, or
* a trtol of 14, moved the skew found by 0.47 ps in a sample at tt.
* Steps of up to 200 ps moved it by 0.01 ps against 50 ps at tt. Over the ten samples at tt and
* ss_hot, steps of up to 400 ps moved it by 0.47 ps at most and the worst sample by 0.03 ps,
* against 200 ps. Steps of up to 1 ns moved the worst ss_hot sample by 0.28 ps.
* Plain Newton never converges on this operating point, so noopiter goes straight to gmin
* stepping, which starts from zero either way and finds the same point.
.option method=trap reltol=1e-4 klu noopiter
.save v(vi) v(vp) v(vref) v(ref) v(div) v(up) v(dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WINDOWS
* Each window is one reference period from 1 ns before an edge. The drift of the mean of vi from
* window settle to window settle+count, per cycle, is the net charge of a cycle over the
* capacitance on vi. One cycle between the windows saves a third of a run, but vp is still
* settling then (R Cp is about 11 ns), and over ten samples at tt and ss_hot it read up to
* 0.5 ps lower than two cycles. So only the first run, which places the second, is that short.
let tref = tref_value
let first_from = tstart_value + settle_value*tref - 1n
let first_to = first_from + tref
let step = maxstep_value
set first_from = "$&first_from"
set first_to = "$&first_to"
set step = "$&step"

* SPUR RECORD
* Only the spur bench sets spur_cycles, for a last run at the skew found, at the step spur_step,
* with spur_cycles reference periods written out after spur_settle. Steps of up to 100 ps gave the
* same first harmonics as 40 ps, and 0.02 dB less spur than 10 ps, at tt.
let spur_cycles = spur_cycles_value
if spur_cycles > 0
  let spur_from = tstart_value + spur_settle_value*tref - 1n
  let spur_to = spur_from + spur_cycles*tref
  let spur_stop = spur_to + 0.1n
  let spur_step = spur_step_value
  set spur_stop = "$&spur_stop"
  set spur_step = "$&spur_step"
  let spur_from_ns = 1e9*spur_from
  let spur_to_ns = 1e9*spur_to
  echo "spur_from_ns = $&spur_from_ns"
  echo "spur_to_ns = $&spur_to_ns"
end

* SEARCH
* The first run is at zero skew and counts coarse_count cycles. Each later run counts count
* cycles, at the skew that the first drift gives with a slope of slope_guess uV a cycle for each
* ps (6.4 at tt), then at the secant through the last two runs. The second run lands within a
* few ps of zero drift, so the shorter first run moves the result by a few hundredths of a ps.
* It is kept at least 2 ps from the first, clear of the drift's noise of about 0.5 uV a cycle.
* The search ends once a step is under 2 ps. After four runs without that, the skew is printed
* with 1 ns added, which fails the row. A secant beyond enough (twice the limit of
* static_phase_error) also ends it, since that sample fails the row however far it is searched,
* and a pump fault then costs two or three runs a sample. The spur bench sets enough out of reach.
* The divider source is moved with alter between runs. alterparam needs a reset, which reads the
* kit's models again and took about 1.7 s of CPU a run at tt.
compose skews values 0 0 0 0
compose drifts values 0 0 0 0
let next = 0
let step_ps = 1e3
let ended = 0
let k = 0
while k < 4
  let counted = count_value
  if k = 0
    let counted = coarse_count_value
  end
  let last_from = first_from + counted*tref
  let last_to = last_from + tref
  let tstop = last_to + 0.1n
  set last_from = "$&last_from"
  set last_to = "$&last_to"
  set tstop = "$&tstop"
  let sk = skews[k]
  let div_start = tstart_value + sk
  let div_high = tref/2 - tedge_value
  alter @vdiv_src[pulse] = [ 0 $&vdd_value $&div_start $&tedge_value $&tedge_value $&div_high $&tref ]
  tran 10p $tstop 0 $step
  meas tran vi_first avg v(vi) from=$first_from to=$first_to > /dev/null
  meas tran vi_last avg v(vi) from=$last_from to=$last_to > /dev/null
  let d = (vi_last - vi_first)/counted
  set d = "$&d"
  setplot const
  destroy all
  let drifts[k] = $d
  if k = 0
    let next = -drifts[0]/(1e6*slope_guess_value)
    if abs(next) < 2p
      let next = 2p
    end
  else
    let next = skews[k] - drifts[k]*(skews[k] - skews[k-1])/(drifts[k] - drifts[k-1])
  end
  let step_ps = 1e12*abs(next - skews[k])
  let shown_skew = 1e12*skews[k]
  let shown_drift = 1e6*drifts[k]
  echo "search run $&k: skew $&shown_skew ps, vi drift $&shown_drift uV a cycle"
  if k < 3
    let skews[k+1] = next
  end
  if k > 0
    if abs(next) > enough_value
      let ended = 2
    end
  end
  if step_ps < 2
    let ended = 1
  end
  let k = k + 1
  if ended > 0
    break
  end
end
let runs = k

* FIGURES
* Positive when the divider edge lags the reference edge. The row limits the size of the error.
let phase_error_signed_ps = 1e12*next
let phase_error_ps = abs(phase_error_signed_ps)
if ended = 0
  let phase_error_ps = phase_error_ps + 1000
end
let search_step_ps = step_ps
let drift_slope_uv_per_ps = 1e-6*(drifts[runs-1] - drifts[runs-2])/(skews[runs-1] - skews[runs-2])
echo "search_runs = $&runs"
echo "search_ended = $&ended"
echo "phase_error_signed_ps = $&phase_error_signed_ps"
echo "phase_error_ps = $&phase_error_ps"
echo "search_step_ps = $&search_step_ps"
echo "drift_slope_uv_per_ps = $&drift_slope_uv_per_ps"

* A search that has not ended on a short step writes no record, so the spur bench fails as well.
if spur_cycles > 0
  if ended = 1
    let div_start = tstart_value + next
    let div_high = tref/2 - tedge_value
    alter @vdiv_src[pulse] = [ 0 $&vdd_value $&div_start $&tedge_value $&tedge_value $&div_high $&tref ]
    tran 10p $spur_stop 0 $spur_step
    wrdata spur.dat v(vp) v(vi) v(vref)
  end
end
.endc
.end
