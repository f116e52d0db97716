Trim offsets of vp with the pumps enabled at code 0, vi forced and the PFD running off lock at N = 16

.param tref=12.5n tdiv=6.6667n tedge=100p
.param trim_up_level={vdd} trim_dn_level=0
.csparam vdd_value={vdd}

* SUPPLIES
vip vdd_ip 0 {vdd}
vunit vdd_unit 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* REFERENCE, DIVIDER CLOCK AND TRIM CONTROLS
* The divider clock stands for a VCO near 2.4 GHz at N = 16, so the PFD sees 150 MHz against
* 80 MHz, mostly dn pulses, as in the trim counts.
vref_src ref_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
vdiv_src div_src 0 pulse(0 {vdd} 1.3n {tedge} {tedge} {tdiv/2-tedge} {tdiv})
vtrim_up_src trim_up_src 0 {trim_up_level}
vtrim_dn_src trim_dn_src 0 {trim_dn_level}
rref ref_src ref_in 50
rdiv div_src div_in 50
rtrim_up trim_up_src trim_up_in 50
rtrim_dn trim_dn_src trim_dn_in 50
xref_buffer ref_pfd ref_in vdd_bench 0 sg13g2_buf_4
xdiv_buffer div_pfd div_in vdd_bench 0 sg13g2_buf_4
xtrim_up_buffer trim_up trim_up_in vdd_bench 0 sg13g2_buf_1
xtrim_dn_buffer trim_dn trim_dn_in vdd_bench 0 sg13g2_buf_1

* BIAS, PFD AND PUMPS
* Codes 0, en high from the start, force = 10 holds vi on vmid.
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpfd vdd_ip 0 ref_pfd div_pfd up upb dn dnb late pfd
xprop vdd_ip 0 up upb dn dnb low low low low low low trim_up trim_dn high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb low low low low low high high vlo vmid vhi vi ibias_i pump_int

* LOADS
* Each varactor pair adds about 0.2 pF, and late drives one kit gate as the controller input does.
xvaractor_p vp 0 cap_cmim w=11.5u l=11.5u m=1
xvaractor_i vi 0 cap_cmim w=11.5u l=11.5u m=1
xlate_load late_q late vdd_bench 0 sg13g2_buf_1

* UNIT CURRENT
* A second bias cell feeds two more proportional pumps at the nominal code 24, one with up and
* one with dn held. Their vp and vref pins share the follower output, so vp is held at vref and
* the two currents nearly cancel there. The unit current is the steering switch current over 24,
* read at the operating point, so it carries the switch drop of the code the loop runs at.
xbias_unit vdd_unit 0 high low low low low vbias_tail_unit vbp_unit vgate_unit ibias_up ibias_dn
+ vlo_unit vmid_unit vhi_unit vref_unit bias
xunit_up vdd_unit 0 high low low high low low low high high low low low high vref_unit vref_unit ibias_up pump_prop
xunit_dn vdd_unit 0 low high high low low low low high high low low low high vref_unit vref_unit ibias_dn pump_prop

* PFD START
* The PFD's flops have dynamic nodes with no DC path, and with slow cold transistors Newton finds
* no operating point while they drive the pump switches. Their state nodes are set with up and
* dn low, so the operating point is the one of the transient and no separate op is run.
.ic v(xpfd.up_x)=0 v(xpfd.up_y)={vdd} v(xpfd.qup)=0
.ic v(xpfd.dn_x)=0 v(xpfd.dn_y)={vdd} v(xpfd.qdn)=0
.ic v(xpfd.both_b)={vdd} v(xpfd.both_rc)={vdd} v(xpfd.rst)=0

* Plain Newton never converges on this operating point, so noopiter goes straight to gmin
* stepping, which starts from zero either way and finds the same point.
.option method=trap klu noopiter
.save v(vp) v(vref) v(vi) v(vmid) @n.xprop.xrp.nr1[r_dc]
.save @n.xunit_up.xsuo.nsg13_lv_pmos[ids] @n.xunit_dn.xsdo.nsg13_lv_nmos[ids]

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
* Vectors made before the first analysis sit in the constant plot, so the second run can read them.
let r = 0
let unit_up = 0
let unit_dn = 0
let up_v = 0
let up_early_v = 0
let up_error_max = 0
let up_error_min = 0

* TRIM OFFSETS
* Each trim unit has its own run with its control held from the operating point. Switching
* trim_dn on after trim_up in one run kicked nbias, which took about 1 us to recover at ss_hot.
* A run's offset is the average over its second 100 ns, which holds eight reference and fifteen
* divider cycles, and is printed with its change from the first 100 ns. Steps of up to 200 ps
* moved the offsets by 0.01% of 2 I_unit R against 100 ps, at tt. Steps of up to 400 ps moved
* them by 0.01% at tt, but the trim_dn run then stopped on a time step too small at ss_hot.
tran 10p 200n 0 200p
let offset = v(vp) - v(vref)
let vi_error = v(vi) - v(vmid)
meas tran up_run avg offset from=100n to=200n > /dev/null
meas tran up_early_run avg offset from=0 to=100n > /dev/null
meas tran up_max_run max vi_error from=50n to=200n > /dev/null
meas tran up_min_run min vi_error from=50n to=200n > /dev/null
let up_v = up_run
let up_early_v = up_early_run
let up_error_max = up_max_run
let up_error_min = up_min_run

* UNIT CURRENT AND R
* Both are read at the first point of the trim_up run, its operating point.
let r = @n.xprop.xrp.nr1[r_dc][0]
let unit_up = abs(@n.xunit_up.xsuo.nsg13_lv_pmos[ids][0])/24
let unit_dn = abs(@n.xunit_dn.xsdo.nsg13_lv_nmos[ids][0])/24

* The trim sources are changed in place. A reset would read the kit's models again.
alter @vtrim_up_src[dc] = 0
alter @vtrim_dn_src[dc] = $&vdd_value
tran 10p 200n 0 200p
let offset = v(vp) - v(vref)
let vi_error = v(vi) - v(vmid)
meas tran dn_v avg offset from=100n to=200n > /dev/null
meas tran dn_early_v avg offset from=0 to=100n > /dev/null
meas tran dn_error_max max vi_error from=50n to=200n > /dev/null
meas tran dn_error_min min vi_error from=50n to=200n > /dev/null

* FIGURES
let unit_up_ua = 1e6*unit_up
let unit_dn_ua = 1e6*unit_dn
echo "pump_r_ohm = $&r"
echo "pump_unit_up_ua = $&unit_up_ua"
echo "pump_unit_dn_ua = $&unit_dn_ua"
let trim_up_offset_v = up_v
let trim_dn_offset_v = dn_v
let trim_up_error_pct = 100*(up_v/(2*unit_up*r) - 1)
let trim_dn_error_pct = 100*(dn_v/(-2*unit_dn*r) - 1)
let trim_up_drift_mv = 1000*(up_v - up_early_v)
let trim_dn_drift_mv = 1000*(dn_v - dn_early_v)
let vi_error_max = up_error_max
if dn_error_max > vi_error_max
  let vi_error_max = dn_error_max
end
let vi_error_min = up_error_min
if dn_error_min < vi_error_min
  let vi_error_min = dn_error_min
end
let vi_force_error_mv = 1000*vi_error_max
if abs(vi_error_min) > abs(vi_error_max)
  let vi_force_error_mv = 1000*vi_error_min
end
echo "trim_up_offset_v = $&trim_up_offset_v"
echo "trim_dn_offset_v = $&trim_dn_offset_v"
echo "trim_up_error_pct = $&trim_up_error_pct"
echo "trim_dn_error_pct = $&trim_dn_error_pct"
echo "trim_up_drift_mv = $&trim_up_drift_mv"
echo "trim_dn_drift_mv = $&trim_dn_drift_mv"
echo "vi_force_error_mv = $&vi_force_error_mv"
.endc
.end
