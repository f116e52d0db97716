Trim offsets of vp at code 0 with the bias cell, vp free on R and Cp

* SUPPLIES
vip vdd_ip 0 {vdd}
vprop vdd_prop 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
vtu_in tu_in 0 {vdd}
vtd_in td_in 0 {vdd}
xinv_tu trim_up tu_in vdd_bench 0 sg13g2_inv_1
xinv_td trim_dn td_in vdd_bench 0 sg13g2_inv_1

* BIAS AND PROPORTIONAL PUMP
* Codes 0 and the pump idle, enabled as during the trim
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xprop vdd_prop 0 low high low high low low low low low low trim_up trim_dn high vref vp ibias_p pump_prop
xload_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=32u l=2u ng=8

.control
op
let supply = v(vdd_bench)
set high_level = "$&supply"
let offset = v(vp) - v(vref)
echo "vp_offset_idle = $&offset"
alter vtu_in dc = 0
op
let offset = v(vp) - v(vref)
echo "vp_offset_up = $&offset"
alter vtu_in dc = $high_level
alter vtd_in dc = 0
op
let offset = v(vp) - v(vref)
echo "vp_offset_down = $&offset"
.endc
.end
