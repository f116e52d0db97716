Whole loop on transistors from preset codes, reference edge moved by 0.5 ns
.include spice/pll.spice

* PRESET STATE
* N = 30 (P = 14) in band 8. The model bench's fit at tt on the extracted bank puts 2.400 GHz in
* band 8 at vi = 0.606 V. In band 10 on the schematic bank this deck's own 40 ns runs needed 24 mV
* more than the fit, so vi starts at 0.630 V. Pump codes 25 and 5 are what the trim gave there with
* its earlier constant (0.901); with 0.83 it gives 23.
.param vi_lock=0.630 tdref=1u t1=10u t2=20u t3=30u

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffer and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer. Short pulses at t1 to t3 meet the divider's
* power-up edges at the PFD, so that they give only reset pulses and pump no charge, then the
* 80 MHz train starts at tdref. All are set by the first two passes below; the two sources are in
* series and are never high together.
vrefsrc ref_src ref_first pulse(0 {vdd} {tdref} 100p 100p 6.15n 12.5n)
vfirst ref_first 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+500p} {vdd} {t1+600p} 0
+ {t2} 0 {t2+100p} {vdd} {t2+500p} {vdd} {t2+600p} 0 {t3} 0 {t3+100p} {vdd} {t3+500p} {vdd} {t3+600p} 0)
rrefsrc ref_src ref_in 50
xrefbuf ref_pfd ref_in vdd_bench 0 sg13g2_buf_4

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* DUT
* ports: vdd vss ref lo_p lo_n b0-b3 p0-p3 cp0-cp5 ci0-ci3 force0 force1 en en_pump pre tail0 tail1 tail_bypass
* trim_up trim_dn late vi_low vi_high swing_ok
xpll vdd_ip 0 ref_pfd lo_p lo_n low low low high
+ low high high high
+ high low low high high low
+ high low high low
+ low low high high low low low low low
+ low late vi_low vi_high swing_ok pll

* MIXER LO PORT
clop lo_p 0 150f
clon lo_n 0 150f

* START-UP
* The kick starts the tank. clk_div is held low for the operating point and a 10 GOhm shunt on
* every node gives the divider's dynamic nodes a defined DC value, without both the DC point fails.
* The PFD's state nodes are set with up and dn low and the first-stage nodes low, the idle state
* with div high or low. Left free, the operating point has up asserted and vp starts at 1.175 V.
.ic v(xpll.vi)={vi_lock} v(xpll.outp)=0.55 v(xpll.outn)=0.45 v(xpll.clk_div)=0
.ic v(xpll.xpfd.up_x)=0 v(xpll.xpfd.up_y)={vdd} v(xpll.xpfd.qup)=0
.ic v(xpll.xpfd.dn_x)=0 v(xpll.xpfd.dn_y)={vdd} v(xpll.xpfd.qdn)=0
.ic v(xpll.xpfd.both_b)={vdd} v(xpll.xpfd.both_rc)={vdd} v(xpll.xpfd.rst)=0
.option rshunt=1e10

.option method=trap
.save v(ref_pfd) v(ref_src) v(xpll.div) v(xpll.vp) v(xpll.vi) v(vdd_ip) i(vip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST PASS: POWER-UP EDGES OF THE DIVIDER
* The divider leaves its power-up state with a few early edges while the oscillator starts,
* less than a division period apart. A single reference pulse at 39 ns gives the buffer delay.
alterparam t1 = 39n
reset
tran 8p 40.5n 0 8p
let half = 0.5*v(vdd_ip)[0]
meas tran edge1 when v(xpll.div)=$&half rise=1 from=0.3n to=38.9n
meas tran edge2 when v(xpll.div)=$&half rise=2 from=0.3n to=38.9n
meas tran edge3 when v(xpll.div)=$&half rise=3 from=0.3n to=38.9n
meas tran edge4 when v(xpll.div)=$&half rise=4 from=0.3n to=38.9n
meas tran tsrc when v(ref_src)=$&half rise=1
meas tran tbuf when v(ref_pfd)=$&half rise=1
let tdelay = tbuf - tsrc
let t1_new = 10u
let t2_new = 20u
let t3_new = 30u
let tlast = 0
if edge2 - edge1 < 10n
  let t1_new = edge1 - tdelay - 50p
  let tlast = edge1
end
if edge3 - edge2 < 10n
  let t2_new = edge2 - tdelay - 50p
  let tlast = edge2
end
if edge4 - edge3 < 10n
  let t3_new = edge3 - tdelay - 50p
  let tlast = edge3
end
let tnext = tlast + 0.6n
let tsecond = tnext + 15n
set t1_value = "$&t1_new"
set t2_value = "$&t2_new"
set t3_value = "$&t3_new"
set tnext_value = "$&tnext"
set tdelay_value = "$&tdelay"
set half_value = "$&half"
alterparam t1 = $t1_value
alterparam t2 = $t2_value
alterparam t3 = $t3_value
reset

* SECOND PASS: FIRST REGULAR EDGE
* The run stops 15 ns after the last power-up edge, which holds the first regular one.
tran 8p $&tsecond 0 8p
meas tran tdiv when v(xpll.div)=$half_value rise=1 from=$tnext_value
meas tran vp_train find v(xpll.vp) at=$&tdiv
let tnew = tdiv + 0.5n - $tdelay_value - 50p
let tdiv_ns = tdiv*1e9
echo "divider_edge_ns = $&tdiv_ns"
echo "vp_train_start_v = $&vp_train"
alterparam tdref = $&tnew
reset

* THIRD PASS: SETTLING
* The run is counted in reference cycles and ends half a cycle after the 61st train edge. From
* this start the error stayed inside 30 ps from the 18th train edge on (221 ns after the first
* reference edge), and the hold window is the last 40 edges, so the settling can take four cycles
* (50 ns) longer. A slower settling puts an error over 30 ps into the hold window.
let tend = tnew + 60.5*12.5n + 1n
tran 8p $&tend 0 8p
let ref = v(ref_pfd)
let div = v(xpll.div)
let vp = v(xpll.vp)
let vi = v(xpll.vi)
let vdd = v(vdd_ip)
let idd = i(vip)
wrdata lock.dat ref div vp vi vdd idd
rusage
.endc
.end
