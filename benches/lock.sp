Whole loop on transistors from preset codes, reference edge moved by 0.5 ns
.include spice/pll.spice

* PRESET STATE
* N = 30 (P = 14), pump codes 24 and 8, band and vi from the VCO tuning bench
.param vi_lock=0.6 tstep=0.5n tdref=24n

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffer and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer; tdref is set by the first pass below
vrefsrc ref_src 0 pulse(0 {vdd} {tdref} 100p 100p 6.15n 12.5n)
rrefsrc ref_src ref_in 50
xrefbuf ref_pfd ref_in vdd_bench 0 sg13g2_buf_4

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* DUT
* ports: vdd vss ref lo_p lo_n b0-b3 p0-p3 cp0-cp5 ci0-ci3 force0 force1 en pre trim_up trim_dn late
xpll vdd_ip 0 ref_pfd lo_p lo_n low low low low
+ low high high high
+ low low low high high low
+ low low low high
+ low low high low low low late pll

* MIXER LO PORT
clop lo_p 0 150f
clon lo_n 0 150f

* START-UP KICK AND PRESET VI
.ic v(xpll.vi)={vi_lock} v(xpll.outp)=0.55 v(xpll.outn)=0.45

.option method=trap
.save v(ref_pfd) v(xpll.div) v(xpll.vp) v(xpll.vi) v(vdd_ip) i(vip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST PASS: DIVIDER PHASE
* The first reference edge comes at 24 ns, after the first divider edge. The second run places
* the reference edge tstep after that divider edge at the PFD input, less the buffer delay.
tran 8p 27n 0 8p
meas tran tdiv when v(xpll.div)=0.6 rise=1 from=0.5n to=23n
meas tran tsrc when v(ref_src)=0.6 rise=1
meas tran tbuf when v(ref_pfd)=0.6 rise=1
let tnew = tdiv + 0.5n - (tbuf - tsrc) - 50p
let tdiv_ns = tdiv*1e9
echo "first_div_edge_ns = $&tdiv_ns"
alterparam tdref = $&tnew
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
.endc
.end
