Bias cell supply current and settling of vref and vgate after en, with precharge
.param ten=0.2u tpre=1.6u tcode=3u tdwell=1u tfast=0.4u tstop=10u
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

* TAIL CODE AND BYPASS
* Codes 0, 1, 2 and 3 in turn from tcode, each step with the bypass held for tfast, then a step
* back to code 0 with the bypass open, which the filter slows.
vtail0 tail0_src 0 dc 0 pwl(0 0 {tcode} 0 {tcode+100p} {vdd} {tcode+tdwell} {vdd} {tcode+tdwell+100p} 0
+ {tcode+2*tdwell} 0 {tcode+2*tdwell+100p} {vdd} {tcode+3*tdwell} {vdd} {tcode+3*tdwell+100p} 0)
vtail1 tail1_src 0 dc 0 pwl(0 0 {tcode+tdwell} 0 {tcode+tdwell+100p} {vdd} {tcode+3*tdwell} {vdd} {tcode+3*tdwell+100p} 0)
vbypass bypass_src 0 dc 0 pwl(0 0 {tcode} 0 {tcode+100p} {vdd} {tcode+tfast} {vdd} {tcode+tfast+100p} 0
+ {tcode+tdwell} 0 {tcode+tdwell+100p} {vdd} {tcode+tdwell+tfast} {vdd} {tcode+tdwell+tfast+100p} 0
+ {tcode+2*tdwell} 0 {tcode+2*tdwell+100p} {vdd} {tcode+2*tdwell+tfast} {vdd} {tcode+2*tdwell+tfast+100p} 0)
rtail0 tail0_src tail0_in 50
rtail1 tail1_src tail1_in 50
rbypass bypass_src bypass_in 50
xbuf_tail0 tail0 tail0_in vdd_bench 0 sg13g2_buf_1
xbuf_tail1 tail1 tail1_in vdd_bench 0 sg13g2_buf_1
xbuf_bypass tail_bypass bypass_in vdd_bench 0 sg13g2_buf_1

* BIAS WITH THE DIODES OF THE PUMP REFERENCES
xbias vdd_ip 0 en pre tail0 tail1 tail_bypass vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xload_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=23.856u l=1u ng=12
xload_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=32u l=2u ng=8

* VCO TAIL COPY
* The VCO's 300u/0.5u tail device with its drain held at vdd - 0.3 V, read through its source.
vtail_drain tail_drain 0 {vdd - 0.3}
vtail_supply vdd_tail 0 {vdd}
xtail tail_drain vbias_tail vdd_tail vdd_tail sg13_lv_pmos w=300u l=0.5u ng=60
.option method=trap klu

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
let tail_a = -i(vtail_supply)
wrdata settle.dat vref_node vgate_node en_node tail_a
.endc
.end
