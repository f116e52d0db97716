Charge per reference cycle of the PFD and both pumps against phase error, at the loop codes

.param tref=12.5n tedge=100p tstart=2n settle=2 spacing=1 pcode=24 icode=5
.csparam tref_value={tref}
.csparam tedge_value={tedge}
.csparam tstart_value={tstart}
.csparam settle_value={settle}
.csparam spacing_value={spacing}
.csparam vdd_value={vdd}

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
vpc0 pc0_in 0 {vdd*(1 - (pcode%2))}
vpc1 pc1_in 0 {vdd*(1 - (floor(pcode/2)%2))}
vpc2 pc2_in 0 {vdd*(1 - (floor(pcode/4)%2))}
vpc3 pc3_in 0 {vdd*(1 - (floor(pcode/8)%2))}
vpc4 pc4_in 0 {vdd*(1 - (floor(pcode/16)%2))}
vpc5 pc5_in 0 {vdd*(1 - (floor(pcode/32)%2))}
xinv_pc0 pc0 pc0_in vdd_bench 0 sg13g2_inv_1
xinv_pc1 pc1 pc1_in vdd_bench 0 sg13g2_inv_1
xinv_pc2 pc2 pc2_in vdd_bench 0 sg13g2_inv_1
xinv_pc3 pc3 pc3_in vdd_bench 0 sg13g2_inv_1
xinv_pc4 pc4 pc4_in vdd_bench 0 sg13g2_inv_1
xinv_pc5 pc5 pc5_in vdd_bench 0 sg13g2_inv_1
vic0 ic0_in 0 {vdd*(1 - (icode%2))}
vic1 ic1_in 0 {vdd*(1 - (floor(icode/2)%2))}
vic2 ic2_in 0 {vdd*(1 - (floor(icode/4)%2))}
vic3 ic3_in 0 {vdd*(1 - (floor(icode/8)%2))}
xinv_ic0 ic0 ic0_in vdd_bench 0 sg13g2_inv_1
xinv_ic1 ic1 ic1_in vdd_bench 0 sg13g2_inv_1
xinv_ic2 ic2 ic2_in vdd_bench 0 sg13g2_inv_1
xinv_ic3 ic3 ic3_in vdd_bench 0 sg13g2_inv_1

* REFERENCE AND DIVIDER EDGES
* Both come from 50 ohm sources with 100 ps edges through kit buffers. The divider's edge train
* is written by the control section from the list of errors, one error a cycle.
vref_src ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv_src div_src 0 pwl(0 0 1n 0)
rref ref_src ref_in 50
rdiv div_src div_in 50
xref_buffer ref ref_in vdd_bench 0 sg13g2_buf_4
xdiv_buffer div div_in vdd_bench 0 sg13g2_buf_4

* BIAS, PFD AND PUMPS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpfd vdd_ip 0 ref div up upb dn dnb late pfd
xprop vdd_ip 0 up upb dn dnb pc0 pc1 pc2 pc3 pc4 pc5 low low high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb ic0 ic1 ic2 ic3 low low high vlo vmid vhi vi ibias_i pump_int
xlate_load late_q late vdd_bench 0 sg13g2_buf_1

* OUTPUT HOLD
* vp and vi sit at the vmid tap through ideal sources. The charge of a cycle is the integral of
* the current in the zero-volt source of each output.
ehold hold 0 vmid 0 1
vmeas_p hold vp 0
vmeas_i hold vi 0

* START
.ic v(xpfd.up_x)=0 v(xpfd.up_y)={vdd} v(xpfd.qup)=0
.ic v(xpfd.dn_x)=0 v(xpfd.dn_y)={vdd} v(xpfd.qdn)=0
.ic v(xpfd.both_b)={vdd} v(xpfd.both_rc)={vdd} v(xpfd.rst)=0

* Plain Newton never converges on this operating point, so noopiter goes straight to gmin
* stepping, which starts from zero either way and finds the same point.
.option method=trap reltol=1e-4 klu noopiter
.save i(vmeas_p) i(vmeas_i) v(ref) v(div) v(up) v(dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CYCLE PLAN
* Errors in increasing order, positive when the divider edge lags, one a cycle. The pumps keep no
* state from one cycle to the next: an aligned cycle after each error (spacing=2) moved no gain by
* more than 0.013 at ss_hot.
compose errors values (-500p) (-200p) (-100p) (-50p) (-20p) (-10p) (-5p) 0 5p 10p 20p 50p 100p 200p 500p
let points = length(errors)
let tref = tref_value
let tedge = tedge_value
let tstart = tstart_value
let settle = settle_value
let spacing = spacing_value
let cycles = settle + spacing*points
let delays = vector(cycles)*0
let k = 0
while k < points
  let delays[settle + spacing*k] = errors[k]
  let k = k + 1
end

* DIVIDER EDGES
* PWL pairs from 0 V at time zero, then four corners for each pulse
let shape = vector(2 + 8*cycles)*0
let c = 0
while c < cycles
  let rise = tstart + c*tref + delays[c]
  let base = 2 + 8*c
  let shape[base] = rise
  let shape[base + 2] = rise + tedge
  let shape[base + 3] = vdd_value
  let shape[base + 4] = rise + tref/2
  let shape[base + 5] = vdd_value
  let shape[base + 6] = rise + tref/2 + tedge
  let c = c + 1
end
alter @vdiv_src[pwl] = shape
let tstop = tstart + (settle + spacing*(points - 1) + 1)*tref - 3n + 0.1n
let q_prop = vector(points)*0
let q_int = vector(points)*0
* Steps of up to 50 ps moved the gains by 0.007 at most against 20 ps, and 100 ps moved
* int_gain_100ps by 0.02, at tt. The run stops just after the last window.
tran 10p $&tstop 0 50p

* CHARGE OF EACH ERROR CYCLE
* The window of a cycle starts 3 ns before its reference edge, clear of the earliest divider edge.
let k = 0
while k < points
  let from = tstart + (settle + spacing*k)*tref - 3n
  let to = from + tref
  meas tran charge_prop integ i(vmeas_p) from=$&from to=$&to > /dev/null
  meas tran charge_int integ i(vmeas_i) from=$&from to=$&to > /dev/null
  let q_prop[k] = -charge_prop
  let q_int[k] = -charge_int
  let k = k + 1
end

* UNIT CURRENTS
* The chord from 200 to 500 ps of error on each side, where both pulses are fully formed
let last = points - 1
let prop_up = (q_prop[last] - q_prop[last - 1])/(errors[last] - errors[last - 1])
let prop_down = (q_prop[1] - q_prop[0])/(errors[1] - errors[0])
let int_up = (q_int[last] - q_int[last - 1])/(errors[last] - errors[last - 1])
let int_down = (q_int[1] - q_int[0])/(errors[1] - errors[0])
let prop_unit = (prop_up + prop_down)/2
let int_unit = (int_up + int_down)/2

* GAINS
* Least-squares slope of charge against error over each span, over the unit current
let near = abs(errors) le 20.5p
let wide = abs(errors) le 100.5p
let e_near = mean(near*errors)/mean(near)
let e_wide = mean(wide*errors)/mean(wide)
let var_near = mean(near*(errors - e_near)^2)
let var_wide = mean(wide*(errors - e_wide)^2)
let prop_slope_near = mean(near*(errors - e_near)*q_prop)/var_near
let prop_slope_wide = mean(wide*(errors - e_wide)*q_prop)/var_wide
let int_slope_near = mean(near*(errors - e_near)*q_int)/var_near
let int_slope_wide = mean(wide*(errors - e_wide)*q_int)/var_wide
let prop_gain_20ps = prop_slope_near/prop_unit
let prop_gain_100ps = prop_slope_wide/prop_unit
let int_gain_20ps = int_slope_near/int_unit
let int_gain_100ps = int_slope_wide/int_unit
let prop_unit_ua = 1e6*prop_unit
let int_unit_ua = 1e6*int_unit
let prop_up_ua = 1e6*prop_up
let prop_down_ua = 1e6*prop_down
let int_up_ua = 1e6*int_up
let int_down_ua = 1e6*int_down
let prop_aligned_fc = 1e15*q_prop[7]
let int_aligned_fc = 1e15*q_int[7]
echo "prop_unit_ua = $&prop_unit_ua"
echo "int_unit_ua = $&int_unit_ua"
echo "prop_up_ua = $&prop_up_ua"
echo "prop_down_ua = $&prop_down_ua"
echo "int_up_ua = $&int_up_ua"
echo "int_down_ua = $&int_down_ua"
echo "prop_aligned_fc = $&prop_aligned_fc"
echo "int_aligned_fc = $&int_aligned_fc"
echo "prop_gain_20ps = $&prop_gain_20ps"
echo "prop_gain_100ps = $&prop_gain_100ps"
echo "int_gain_20ps = $&int_gain_20ps"
echo "int_gain_100ps = $&int_gain_100ps"

* TABLE
setplot new
let error_s = errors
let q_prop_c = q_prop
let q_int_c = q_int
setscale error_s
wrdata charge.dat q_prop_c q_int_c
.endc
.end
