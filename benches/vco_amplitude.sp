VCO amplitude step: tail code raised from start_code until the swing detector passes, band 9 at vmid
.include spice/vco.spice
.param start_code=0 tlook=60n tfirst=150n tstep=400n tend=1.6u
.param start0={start_code - 2*floor(start_code/2)} start1={floor(start_code/2)}
.csparam start_code_value={start_code}
.csparam tlook_value={tlook}
.csparam tfirst_value={tfirst}
.csparam tstep_value={tstep}
.csparam tend_value={tend}

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* BIAS, OSCILLATOR, BUFFER AND SWING DETECTOR
* vp sits on vref as it does through R in the proportional pump, vi on vmid.
xbias vdd_ip 0 high low tail0 tail1 tail_bypass vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xvco vdd_ip 0 outp outn high low low high vref vmid vbias_tail vbp vgate vco
xbuffer vdd_ip 0 outp outn lo_p lo_n clk_div lo_buffer
xswing vdd_ip 0 high outp outn ok swing_detect

* LOADS
* The pump references, the mixer LO port (150 fF a side) and the first divider cell.
xpump_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xpump_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xmixer_p lo_p 0 cap_cmim w=10u l=10u m=1
xmixer_n lo_n 0 cap_cmim w=10u l=10u m=1
xdiv vdd_ip 0 clk_div low low div_mod div_out div23

* AMPLITUDE STEP
* Kit cells stand for the controller's amplitude step: at each rising edge of the step clock the
* code rises by one while ok is low, up to code 3. The tail filter is bypassed while the step
* clock is high, the first half of each settling period, and ok is read at the next rising edge.
vstep_src step_src 0 pulse(0 {vdd} {tfirst} 100p 100p {tstep/2 - 100p} {tstep})
rstep step_src step_in 50
xstep_buffer step step_in vdd_bench 0 sg13g2_buf_1
xbypass_buffer tail_bypass step vdd_bench 0 sg13g2_buf_1

* The counter starts at start_code: each bit is set or reset while init is low.
vset0_src set0_src 0 pwl(0 {vdd*(1 - start0)} 2n {vdd*(1 - start0)} 2.1n {vdd})
vreset0_src reset0_src 0 pwl(0 {vdd*start0} 2n {vdd*start0} 2.1n {vdd})
vset1_src set1_src 0 pwl(0 {vdd*(1 - start1)} 2n {vdd*(1 - start1)} 2.1n {vdd})
vreset1_src reset1_src 0 pwl(0 {vdd*start1} 2n {vdd*start1} 2.1n {vdd})
rset0 set0_src set0_in 50
rreset0 reset0_src reset0_in 50
rset1 set1_src set1_in 50
rreset1 reset1_src reset1_in 50
xset0_buffer set0_b set0_in vdd_bench 0 sg13g2_buf_1
xreset0_buffer reset0_b reset0_in vdd_bench 0 sg13g2_buf_1
xset1_buffer set1_b set1_in vdd_bench 0 sg13g2_buf_1
xreset1_buffer reset1_b reset1_in vdd_bench 0 sg13g2_buf_1

xsat top tail0 tail1 vdd_bench 0 sg13g2_and2_1
xstep_enable advance ok top vdd_bench 0 sg13g2_nor2_1
xcarry carry tail0 advance vdd_bench 0 sg13g2_and2_1
xnext0 next0 tail0 advance vdd_bench 0 sg13g2_xor2_1
xnext1 next1 tail1 carry vdd_bench 0 sg13g2_xor2_1
xbit0 tail0 tail0_n step next0 reset0_b low low set0_b vdd_bench 0 sg13g2_sdfbbp_1
xbit1 tail1 tail1_n step next1 reset1_b low low set1_b vdd_bench 0 sg13g2_sdfbbp_1

* START-UP
* A kit buffer steps a 1.2 um cap_cmim (about 2 fF) on outp at 0.1 ns, so the start-up is timed
* from a kick of a few mV. clk_div is held low for the operating point.
vkick_src kick_src 0 pulse(0 {vdd} 0.1n 100p 100p 100n 200n)
rkick kick_src kick_in 50
xkick_buffer kick kick_in vdd_bench 0 sg13g2_buf_1
xkick kick outp cap_cmim w=1.2u l=1.2u m=1
.ic v(clk_div)=0
.option rshunt=1e10
.option method=trap klu
.save v(outp) v(outn) v(lo_p) v(ok) v(tail0) v(tail1) v(step) v(vdd_ip)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STEPS
* The run pauses just before each reading edge and ends at the first one that finds ok high
* or the code at 3. Before the first reading edge it also pauses every 20 ns from tlook, and ends
* there once ok has been high for the whole 20 ns before and the peak swing of those 20 ns is
* within 1 mV of the 20 ns before them. At ss_hot the swing rose by 4.6 mV between the windows
* ending at 60 and 80 ns, so ending on ok alone read it low there.
let reading = $&tfirst_value - 2n
let look = $&tlook_value
let code = $&start_code_value
let steps = 0
let done = 0
let ok_now = 0
stop when time > $&look
tran 8p $&tend_value 0 8p
while done = 0
  let now = time[length(time) - 1]
  let half = v(vdd_ip)[length(time) - 1]/2
  let ok_now = v(ok)[length(time) - 1] gt half
  let code = 2*(v(tail1)[length(time) - 1] gt half) + (v(tail0)[length(time) - 1] gt half)
  if now lt reading
    let held = 0
    if ok_now
      let look_from = now - 20n
      let look_before = now - 40n
      let vd_now = v(outp) - v(outn)
      meas tran ok_least min v(ok) from=$&look_from to=$&now > /dev/null
      meas tran swing_last max vd_now from=$&look_from to=$&now > /dev/null
      meas tran swing_before max vd_now from=$&look_before to=$&look_from > /dev/null
      let held = (ok_least gt half) & (abs(swing_last - swing_before) lt 1m)
    end
    if held
      let done = 1
    else
      let look = look + 20n
      delete all
      if look lt reading
        stop when time > $&look
      else
        stop when time > $&reading
      end
      resume
    end
  else
    if ok_now | code ge 3 | now gt $&tend_value - $&tstep_value
      let done = 1
    else
      let steps = steps + 1
      let reading = reading + $&tstep_value
      delete all
      stop when time > $&reading
      resume
    end
  end
end
let tlast = time[length(time) - 1]
let window = tlast - 20n
echo "amplitude_code = $&code"
echo "amplitude_steps = $&steps"
echo "amplitude_ok = $&ok_now"
let amplitude_read_ns = 1e9*tlast
echo "amplitude_read_ns = $&amplitude_read_ns"

* SWING AT THE CODE REACHED
* Over the last 20 ns before the reading edge, with the tail filter in.
let vd = v(outp) - v(outn)
meas tran swing max vd from=$&window to=$&tlast
meas tran lo_top max v(lo_p) from=$&window to=$&tlast
meas tran lo_bottom min v(lo_p) from=$&window to=$&tlast
let vco_swing_v = swing
let lo_swing_v = lo_top - lo_bottom
echo "vco_swing_v = $&vco_swing_v"
echo "lo_swing_v = $&lo_swing_v"

* START-UP AT THE START CODE
meas tran early max vd from=20n to=40n
let settle = 0.9*early
meas tran tstart when vd=settle rise=1
let vco_startup_ns = 1e9*tstart
echo "vco_startup_ns = $&vco_startup_ns"
meas tran t1 when vd=0 rise=1 td=30n
meas tran t2 when vd=0 rise=11 td=30n
let t1_s = t1
let t2_s = t2
meas tran pavg avg v(outp) from=$&t1_s to=$&t2_s
meas tran navg avg v(outn) from=$&t1_s to=$&t2_s
let vco_cm_v = (pavg + navg)/2
echo "vco_cm_v = $&vco_cm_v"
wrdata amplitude.dat vd v(ok) v(tail0) v(tail1) v(step)
.endc
.end
