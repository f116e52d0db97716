Whole loop on transistors from preset codes, reference edge moved by 0.5 ns
.include spice/pll.spice

* PRESET STATE
* N = 30 (P = 14) in band 10. The first pass runs with the pumps off and prints the free-running
* frequency (f_open_ghz); at vi = 0.56 and 0.68 V it gave 2.3897 and 2.4049 GHz, so 2.400 GHz needs
* vi = 0.642 V. Pump codes 26 and 5 are what the trim gives for the measured Kvp and Kvi (vco_tune).
.param vi_lock=0.642 tdref=40n tpump=1

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffers and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer; tdref is set by the first pass below
vrefsrc ref_src 0 pulse(0 {vdd} {tdref} 100p 100p 6.15n 12.5n)
rrefsrc ref_src ref_in 50
xrefbuf ref_pfd ref_in vdd_bench 0 sg13g2_buf_4

* PUMP ENABLE
* The controller closes the loop after the first reference edge, once the divider runs regularly.
vpumpsrc pump_src 0 pwl(0 0 {tpump} 0 {tpump+100p} {vdd})
rpumpsrc pump_src pump_in 50
xpumpbuf en_pump pump_in vdd_bench 0 sg13g2_buf_1

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* DUT
* ports: vdd vss ref lo_p lo_n b0-b3 p0-p3 cp0-cp5 ci0-ci3 force0 force1 en en_pump pre trim_up trim_dn late
xpll vdd_ip 0 ref_pfd lo_p lo_n low high low high
+ low high high high
+ low high low high high low
+ high low high low
+ low low high en_pump low low low late pll

* MIXER LO PORT
clop lo_p 0 150f
clon lo_n 0 150f

* START-UP
* The kick starts the tank. clk_div is held low for the operating point and a 10 GOhm shunt on
* every node gives the divider's dynamic nodes a defined DC value; without both the DC point fails.
.ic v(xpll.vi)={vi_lock} v(xpll.outp)=0.55 v(xpll.outn)=0.45 v(xpll.clk_div)=0
.option rshunt=1e10

.option method=trap
.save v(ref_pfd) v(ref_src) v(xpll.div) v(xpll.vp) v(xpll.vi) v(vdd_ip) i(vip) v(xpll.outp) v(xpll.outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST PASS: DIVIDER PHASE
* The divider's first edges come from its power-up state, so the first edge after 20 ns is taken.
* The second run places the reference edge 0.5 ns after it at the PFD input, less the buffer delay,
* and enables the pumps 3 ns after that edge.
tran 8p 42n 0 8p
meas tran tdiv when v(xpll.div)=0.6 rise=1 from=20n
meas tran tsrc when v(ref_src)=0.6 rise=1
meas tran tbuf when v(ref_pfd)=0.6 rise=1
let tank = v(xpll.outp) - v(xpll.outn)
meas tran tcycle1 when tank=0 rise=1 td=28n
meas tran tcycle21 when tank=0 rise=21 td=28n
let f_open_ghz = 20/(tcycle21 - tcycle1)/1e9
echo "f_open_ghz = $&f_open_ghz"
let tnew = tdiv + 0.5n - (tbuf - tsrc) - 50p
let tpumpnew = tnew + 3n
let tdiv_ns = tdiv*1e9
echo "divider_edge_ns = $&tdiv_ns"
alterparam tdref = $&tnew
alterparam tpump = $&tpumpnew
reset

* SECOND PASS: SETTLING
tran 8p 2u 0 8p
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
