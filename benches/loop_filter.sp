Loop filter inside the pumps: R and Cp of the proportional path and Ci of the integral path, from their output admittance

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
* Both pumps enabled and idle at the loop codes (Ip 24, Ii 5), up and dn low.
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* BIAS AND PUMPS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xprop vdd_ip 0 low high low high low low low high high low low low high vref vp ibias_p pump_prop
xint vdd_ip 0 low high low high high low high low low low high vlo vmid vhi vi ibias_i pump_int

* OUTPUT HOLD
* One source holds both outputs at vmid, and its AC part gives each output's admittance.
vhold hold 0 dc {vdd/2} ac 1
vmeas_p hold vp 0
vmeas_i hold vi 0

.control
op
let vmid_op = v(vmid)
alter vhold dc = $&vmid_op
ac lin 3 0.5meg 1.5meg
let yp = i(vmeas_p)/v(vp)
let yi = i(vmeas_i)/v(vi)
let omega = 2*pi*frequency
let r_ohm = 1/real(yp[1])
let cp_f = imag(yp[1])/omega[1]
let ci_f = imag(yi[1])/omega[1]
let filter_r_kohm = r_ohm/1e3
let filter_cp_pf = cp_f*1e12
let filter_ci_pf = ci_f*1e12
echo "filter_r_kohm = $&filter_r_kohm"
echo "filter_cp_pf = $&filter_cp_pf"
echo "filter_ci_pf = $&filter_ci_pf"
.endc
.end
