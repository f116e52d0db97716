VCO start-up, swing and tank common mode with the real bias and LO buffer, band 9 at vmid
.include spice/vco.spice

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* BIAS, OSCILLATOR AND BUFFER
* vp sits on vref as it does through R in the proportional pump, vi on vmid.
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xvco vdd_ip 0 outp outn high low low high vref vmid vbias_tail vbp vgate vco
xbuffer vdd_ip 0 outp outn lo_p lo_n clk_div lo_buffer
xswing vdd_ip 0 high outp outn swing_ok swing_detect

* LOADS
* The pump references, the mixer LO port (150 fF a side) and the first divider cell.
xpump_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xpump_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xmixer_p lo_p 0 cap_cmim w=10u l=10u m=1
xmixer_n lo_n 0 cap_cmim w=10u l=10u m=1
xdiv vdd_ip 0 clk_div low low div_mod div_out div23

* START-UP
* A kit buffer steps a 1.2 um cap_cmim (about 2 fF) on outp at 0.1 ns, so the start-up is timed
* from a kick of a few mV. clk_div is held low for the operating point, as in the lock bench.
vkick_src kick_src 0 pulse(0 {vdd} 0.1n 100p 100p 100n 200n)
rkick kick_src kick_in 50
xkick_buffer kick kick_in vdd_bench 0 sg13g2_buf_1
xkick kick outp cap_cmim w=1.2u l=1.2u m=1
.ic v(clk_div)=0
.option rshunt=1e10
.option method=trap klu

.control
set num_threads=1
* The tank is at its full swing by 10 ns at tt with and without mismatch, and the common mode
* read over ten cycles from 18 ns is within 0.2 mV of that read from 30 ns.
tran 8p 24n 0 8p
let vd = v(outp) - v(outn)
meas tran swing max vd from=18n to=24n
meas tran t1 when vd=0 rise=1 td=18n
meas tran t2 when vd=0 rise=11 td=18n
let t1_s = t1
let t2_s = t2
meas tran pavg avg v(outp) from=$&t1_s to=$&t2_s
meas tran navg avg v(outn) from=$&t1_s to=$&t2_s
let settle = 0.9*swing
meas tran tstart when vd=settle rise=1
let vco_startup_ns = 1e9*tstart
let vco_swing_v = swing
let vco_cm_v = (pavg + navg)/2
let vco_imbalance_mv = 1000*abs(pavg - navg)
let vco_freq_ghz = 10/(t2 - t1)/1e9

* LO AND DIVIDER CLOCK
meas tran lo_top max v(lo_p) from=18n to=24n
meas tran lo_bottom min v(lo_p) from=18n to=24n
meas tran clk_top max v(clk_div) from=18n to=24n
meas tran clk_bottom min v(clk_div) from=18n to=24n
let lo_swing_v = lo_top - lo_bottom
let clk_div_swing_v = clk_top - clk_bottom
echo "vco_startup_ns = $&vco_startup_ns"
echo "vco_swing_v = $&vco_swing_v"
echo "vco_cm_v = $&vco_cm_v"
echo "vco_imbalance_mv = $&vco_imbalance_mv"
echo "vco_freq_ghz = $&vco_freq_ghz"
echo "lo_swing_v = $&lo_swing_v"
echo "clk_div_swing_v = $&clk_div_swing_v"
.endc
.end
