Pump enable recovery, code 1 with up held and the output on vref
.param ten=100n tedge=100p tstop=3u

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* PUMP ENABLE
ven_src en_src 0 pulse(0 {vdd} {ten} {tedge} {tedge} {2*tstop} {4*tstop})
ren en_src en_in 50
xen_buffer en_pump en_in vdd_bench 0 sg13g2_buf_1

* BIAS AND PUMPS
* The bias is enabled from the operating point, as it is in start-up before the pumps.
* Both outputs sit on the follower, so the unit current is read from the steering switch.
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xprop vdd_ip 0 high low low high high low low low low low low low en_pump vref vref ibias_p pump_prop
xint vdd_ip 0 high low low high high low low low low low en_pump vlo vmid vhi vref ibias_i pump_int

* NOMINAL CODES
* A second bias cell feeds two proportional pumps at code 24, one up and one down, whose
* currents nearly cancel on the shared follower output.
xbias_nominal vdd_ip 0 high low low low low vbias_tail_nominal vbp_nominal vgate_nominal ibias_up ibias_dn
+ vlo_nominal vmid_nominal vhi_nominal vref_nominal bias
xprop_up vdd_ip 0 high low low high low low low high high low low low en_pump vref_nominal vref_nominal ibias_up pump_prop
xprop_dn vdd_ip 0 low high high low low low low high high low low low en_pump vref_nominal vref_nominal ibias_dn pump_prop

.save v(vdd_ip) v(en_pump) @n.xprop.xsuo.nsg13_lv_pmos[ids] @n.xint.xsuo.nsg13_lv_pmos[ids]
+ @n.xprop_up.xsuo.nsg13_lv_pmos[ids] @n.xprop_dn.xsdo.nsg13_lv_nmos[ids]
.option method=trap

.control
set num_threads=1
tran 1n 3u 0 1n
let prop = abs(@n.xprop.xsuo.nsg13_lv_pmos[ids])
let int = abs(@n.xint.xsuo.nsg13_lv_pmos[ids])
let prop_up = abs(@n.xprop_up.xsuo.nsg13_lv_pmos[ids])
let prop_dn = abs(@n.xprop_dn.xsdo.nsg13_lv_nmos[ids])
let half = v(vdd_ip)[0]/2
meas tran t_en when v(en_pump)=half rise=1 > /dev/null
meas tran prop_final avg prop from=2.8u to=3u > /dev/null
meas tran int_final avg int from=2.8u to=3u > /dev/null
meas tran prop_up_final avg prop_up from=2.8u to=3u > /dev/null
meas tran prop_dn_final avg prop_dn from=2.8u to=3u > /dev/null
let prop_90 = 0.9*prop_final
let prop_up_90 = 0.9*prop_up_final
let prop_dn_90 = 0.9*prop_dn_final
meas tran t_prop_up when prop_up=prop_up_90 rise=last > /dev/null
meas tran t_prop_dn when prop_dn=prop_dn_90 rise=last > /dev/null
let prop24_up_enable_ns = 1e9*(t_prop_up - t_en)
let prop24_dn_enable_ns = 1e9*(t_prop_dn - t_en)
let int_90 = 0.9*int_final
meas tran t_prop when prop=prop_90 rise=last > /dev/null
meas tran t_int when int=int_90 rise=last > /dev/null
let prop_enable_ns = 1e9*(t_prop - t_en)
let int_enable_ns = 1e9*(t_int - t_en)
let prop_unit_ua = 1e6*prop_final
let int_unit_ua = 1e6*int_final
echo "prop_unit_ua = $&prop_unit_ua"
echo "int_unit_ua = $&int_unit_ua"
echo "prop_enable_ns = $&prop_enable_ns"
echo "int_enable_ns = $&int_enable_ns"
echo "prop24_up_enable_ns = $&prop24_up_enable_ns"
echo "prop24_dn_enable_ns = $&prop24_dn_enable_ns"
.endc
.end
