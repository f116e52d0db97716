PFD and both pumps, static phase error and mean currents against skew
.option method=trap
.param skew=0 tref=12.5n tedge=100p tstart=2n
.param tfrom={tstart+tref-0.5n} tto={tstart+3*tref-0.5n}
.csparam tfrom={tstart+tref-0.5n}
.csparam tto={tstart+3*tref-0.5n}
.csparam tref={tref}

* SUPPLIES AND STATIC INPUTS
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
xhigh high vbench 0 sg13g2_tiehi
xlow low vbench 0 sg13g2_tielo

* REFERENCE AND DIVIDER EDGES
vref_src ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv_src div_src 0 pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref_in 50
rdiv div_src div_in 50
xref ref ref_in vbench 0 sg13g2_buf_4
xdiv div div_in vbench 0 sg13g2_buf_4

* PFD
xpfd vdd 0 ref div up upb dn dnb late pfd

* PUMPS AT LOOP CODES
* pump_prop at code 26 (1084 uA), pump_int at code 5 (62.5 uA)
ibias_p ibias_p 0 20u
ibias_i ibias_i 0 20u
xprop vdd 0 up upb dn dnb low high low high high low low low high vref vp ibias_p pump_prop
xint vdd 0 up upb dn dnb high low high low low low high vlo vmid vhi vi ibias_i pump_int

* HELD OUTPUTS
* vp and vi are held at vmid by sources behind 1 mohm, so the mean current of each pump
* is read from its hold source. vp equals vref, so no current flows in the pump's own R.
vvref vref 0 {vdd/2}
vvlo vlo 0 {0.25*vdd}
vvmid vmid 0 {0.5*vdd}
vvhi vhi 0 {0.75*vdd}
rholdp vp vp_hold 1m
vholdp vp_hold 0 {vdd/2}
rholdi vi vi_hold 1m
vholdi vi_hold 0 {vdd/2}

.tran 4p {tto} 0 7p

.control
* Raw measures go to /dev/null, only the figures below reach the log.
* Charge is positive when a pump charges its output, which is the current into its hold source.
let ip_unit = 26*41.7e-6
let ii_unit = 5*12.5e-6
let tmeas = tto - tfrom
compose skews values -130e-12 0 130e-12
compose qints values 0 0 0
compose iints values 0 0 0
compose iprops values 0 0 0
let k = 0

* FIXED SKEWS
foreach tag m130 0 p130
  let sk = skews[k]
  alterparam skew=$&sk
  reset
  run
  meas tran qi integ i(vholdi) from=$&tfrom to=$&tto > /dev/null
  meas tran qp integ i(vholdp) from=$&tfrom to=$&tto > /dev/null
  set qi = "$&qi"
  set qp = "$&qp"
  setplot const
  let qints[k] = $qi
  let iints[k] = 1e6*$qi/tmeas
  let iprops[k] = 1e6*$qp/tmeas
  let v = iints[k]
  echo "int_mean_ua_$tag = $&v"
  let v = iprops[k]
  echo "prop_mean_ua_$tag = $&v"
  let k = k + 1
end

* SLOPES AGAINST I*dt/Tref
let v = (iints[2] - iints[0])*1e-6/(2*ii_unit*130e-12/tref)
echo "int_slope_ratio = $&v"
let v = (iprops[2] - iprops[0])*1e-6/(2*ip_unit*130e-12/tref)
echo "prop_slope_ratio = $&v"

* ZERO CHARGE SEARCH
* False position on the integral charge, three runs inside the bracket that the fixed
* skews give. Without a bracket there it starts from +-1 ns and the charge expected there.
let lo = -1n
let hi = 1n
let qlo = -ii_unit*1n
let qhi = ii_unit*1n
if qints[0] lt 0 & qints[1] ge 0
  let lo = skews[0]
  let hi = skews[1]
  let qlo = qints[0]
  let qhi = qints[1]
end
if qints[1] lt 0 & qints[2] ge 0
  let lo = skews[1]
  let hi = skews[2]
  let qlo = qints[1]
  let qhi = qints[2]
end
let guess = lo - qlo*(hi - lo)/(qhi - qlo)
foreach n 1 2 3
  let sk = guess
  alterparam skew=$&sk
  reset
  run
  meas tran qi integ i(vholdi) from=$&tfrom to=$&tto > /dev/null
  set qi = "$&qi"
  setplot const
  if $qi lt 0
    let lo = guess
    let qlo = $qi
  else
    let hi = guess
    let qhi = $qi
  end
  let guess = lo - qlo*(hi - lo)/(qhi - qlo)
end
let v = guess*1e12
echo "static_phase_error_ps = $&v"
.endc
.end
