Charge per reference cycle of both pumps against phase error near lock, for the model's charge fit

.param tref=12.5n tedge=100p tstart=2n settle=2 pcode=24 icode=5
.csparam tref_value={tref}
.csparam tedge_value={tedge}
.csparam tstart_value={tstart}
.csparam settle_value={settle}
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
* vp sits at vref and vi at vmid through ideal sources, as in the locked loop. The charge of a
* cycle is the integral of the current in the zero-volt source of each output.
ehold_p hold_p 0 vref 0 1
ehold_i hold_i 0 vmid 0 1
vmeas_p hold_p vp 0
vmeas_i hold_i vi 0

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
* One error a cycle, positive when the divider edge lags: the large errors for the large-signal
* current, and 10 ps steps about the integral pump's zero.
compose errors values (-500p) (-200p) (-20p) (-10p) 0 10p 20p 30p 40p 50p 200p 500p
let points = length(errors)
let tref = tref_value
let tedge = tedge_value
let tstart = tstart_value
let settle = settle_value
let cycles = settle + points
let delays = vector(cycles)*0
let k = 0
while k < points
  let delays[settle + k] = errors[k]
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
let tstop = tstart + (settle + points)*tref - 3n + 0.1n
let q_prop = vector(points)*0
let q_int = vector(points)*0
tran 10p $&tstop 0 50p

* CHARGE OF EACH ERROR CYCLE
* The window of a cycle starts 3 ns before its reference edge, clear of the earliest divider edge.
let k = 0
while k < points
  let from = tstart + (settle + k)*tref - 3n
  let to = from + tref
  meas tran charge_prop integ i(vmeas_p) from=$&from to=$&to > /dev/null
  meas tran charge_int integ i(vmeas_i) from=$&from to=$&to > /dev/null
  let q_prop[k] = -charge_prop
  let q_int[k] = -charge_int
  let k = k + 1
end

* TABLE
setplot new
let error_s = errors
let q_prop_c = q_prop
let q_int_c = q_int
setscale error_s
wrdata charge.dat q_prop_c q_int_c
.endc
.end
