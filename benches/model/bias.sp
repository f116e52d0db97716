Bias cell supply current and settling of vref and vgate after en, with precharge
.param ten=0.2u tpre=1.6u tstop=10u
.csparam tstop_value={tstop}
.csparam ten_value={ten}

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* EN AND PRE
* Both come through 50 ohm into kit buffers. pre is high for tpre after en rises, as in the
* controller's start-up. The DC values hold en high and pre low for the operating point.
ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren en_src en_in 50
xbuf_en en en_in vdd_bench 0 sg13g2_buf_1
vpre pre_src 0 dc 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {ten+tpre} {vdd} {ten+tpre+100p} 0)
rpre pre_src pre_in 50
xbuf_pre pre pre_in vdd_bench 0 sg13g2_buf_1
xtie_low low vdd_bench 0 sg13g2_tielo

* BIAS WITH THE DIODES OF THE PUMP REFERENCES
xbias vdd_ip 0 en pre low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xload_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=23.856u l=1u ng=12
xload_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=32u l=2u ng=8
.option method=trap

.control
set wr_singlescale
set wr_vecnames
op
let current = -i(vip)
echo "bias_current = $&current"
echo "tap_vlo = $&v(vlo)"
echo "tap_vmid = $&v(vmid)"
echo "tap_vhi = $&v(vhi)"
echo "tap_vref = $&v(vref)"
echo "tap_vgate = $&v(vgate)"

tran 2n $&tstop_value 0 5n
let vref_node = v(vref)
let vgate_node = v(vgate)
let en_node = v(en)
wrdata settle.dat vref_node vgate_node en_node
.endc
.end
