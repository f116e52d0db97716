Whole loop on transistors from preset codes, reference edge moved by 0.5 ns
.include spice/pll.spice

* PRESET STATE
* N = 30 (P = 14) in band 8. The model bench's fit at tt on the extracted bank puts 2.400 GHz in
* band 8 at vi = 0.606 V. In band 10 on the schematic bank this deck's own 40 ns runs needed 24 mV
* more than the fit, so vi starts at 0.630 V. Pump codes 25 and 5 are what the trim gave there with
* its earlier constant (0.901); with 0.83 it gives 23.
.param vi_lock=0.630 tdref=1u tfirst=1u

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffer and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer. A single first pulse (tfirst) clears the
* divider's power-up edge from the PFD, then the 80 MHz train starts at tdref. Both are set by
* the first two passes below; the two sources are in series and are never high together.
vrefsrc ref_src ref_first pulse(0 {vdd} {tdref} 100p 100p 6.15n 12.5n)
vfirst ref_first 0 pwl(0 0 {tfirst} 0 {tfirst+100p} {vdd} {tfirst+1n} {vdd} {tfirst+1.1n} 0)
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
.ic v(xpll.vi)={vi_lock} v(xpll.outp)=0.55 v(xpll.outn)=0.45 v(xpll.clk_div)=0
.option rshunt=1e10

.option method=trap
.save v(ref_pfd) v(ref_src) v(xpll.div) v(xpll.vp) v(xpll.vi) v(vdd_ip) i(vip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST PASS: POWER-UP EDGES OF THE DIVIDER
* The divider leaves its power-up state with up to a few early edges, less than a division
* period apart. A single reference pulse at 39 ns gives the buffer delay.
alterparam tfirst = 39n
reset
tran 8p 40.5n 0 8p
meas tran edge1 when v(xpll.div)=0.6 rise=1 from=0.3n to=38.9n
meas tran edge2 when v(xpll.div)=0.6 rise=2 from=0.3n to=38.9n
meas tran edge3 when v(xpll.div)=0.6 rise=3 from=0.3n to=38.9n
meas tran edge4 when v(xpll.div)=0.6 rise=4 from=0.3n to=38.9n
meas tran tsrc when v(ref_src)=0.6 rise=1
meas tran tbuf when v(ref_pfd)=0.6 rise=1
let tlast = 0
if edge2 - edge1 < 10n
  let tlast = edge1
end
if edge3 - edge2 < 10n
  let tlast = edge2
end
if edge4 - edge3 < 10n
  let tlast = edge3
end
let tfirst_new = tlast + 0.3n
if tlast = 0
  let tfirst_new = 10u
end
let tnext = tlast + 1n
let tdelay = tbuf - tsrc
set tfirst_value = "$&tfirst_new"
set tnext_value = "$&tnext"
set tdelay_value = "$&tdelay"
alterparam tfirst = $tfirst_value
reset

* SECOND PASS: FIRST REGULAR EDGE
* The single reference pulse ends the dn pulse of the early edges 0.3 ns after the last of them,
* and the next divider edge is the first regular one.
tran 8p 40n 0 8p
meas tran tdiv when v(xpll.div)=0.6 rise=1 from=$tnext_value
let tnew = tdiv + 0.5n - $tdelay_value - 50p
let tdiv_ns = tdiv*1e9
echo "divider_edge_ns = $&tdiv_ns"
alterparam tdref = $&tnew
reset

* THIRD PASS: SETTLING
* The loop settles near 130 ns, so 0.8 us holds a settling of up to 300 ns and its 40 hold cycles.
tran 8p 0.8u 0 8p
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
