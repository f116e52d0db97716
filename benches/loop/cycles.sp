Ten reference cycles of the whole loop on transistors, started in lock with the reference late and then early
.include spice/pll.spice
.include preset.spice

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffer and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer. Short pulses at t1 to t3 meet the divider's
* power-up edges at the PFD, so that they give only reset pulses and pump no charge, then the
* 80 MHz train starts at tdref. All are set by the first two passes; the two sources are in
* series and are never high together.
vrefsrc ref_src ref_first pulse(0 {vdd} {tdref} 100p 100p {0.5/fref-100p} {1/fref})
vfirst ref_first 0 pwl(0 0 {t1} 0 {t1+100p} {vdd} {t1+500p} {vdd} {t1+600p} 0
+ {t2} 0 {t2+100p} {vdd} {t2+500p} {vdd} {t2+600p} 0 {t3} 0 {t3+100p} {vdd} {t3+500p} {vdd} {t3+600p} 0)
rrefsrc ref_src ref_in 50
xrefbuf ref_pfd ref_in vdd_bench 0 sg13g2_buf_4

* DUT
* The instance and its code ties are in preset.spice, written from the ports of the pll level.

* MIXER LO PORT
clop lo_p 0 150f
clon lo_n 0 150f

* START
* The kick starts the tank and clk_div is held low for the operating point. A 10 GOhm shunt on
* every node gives the divider's dynamic nodes a defined DC value. The divider's output sits high
* at the operating point, so the PFD's first-stage nodes start low, the state of a flop that has
* been reset while its clock is high, otherwise dn fires as soon as the run starts.
.ic v(xpll.vi)={vi_preset} v(xpll.outp)=0.55 v(xpll.outn)=0.45 v(xpll.clk_div)=0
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
if (edge2 - edge1 < 10n) | (edge1 < startup)
  let t1_new = edge1 - tdelay - 50p
  let tlast = edge1
end
if (edge3 - edge2 < 10n) | (edge2 < startup)
  let t2_new = edge2 - tdelay - 50p
  let tlast = edge2
end
if (edge4 - edge3 < 10n) | (edge3 < startup)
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
tran 8p $&tsecond 0 8p
meas tran tdiv when v(xpll.div)=$half_value rise=1 from=$tnext_value
let tdiv_ns = tdiv*1e9
echo "divider_edge_ns = $&tdiv_ns"

* TEN CYCLES WITH THE REFERENCE LATE, THEN EARLY
* Both runs start from the same state, so half their difference holds no drift of the preset.
* The second pass's vectors are gone once the next run starts, so both starts are kept first.
let tlate = tdiv + offset - $tdelay_value - 50p
let tearly = tdiv - offset - $tdelay_value - 50p
let train_late_ns = (tlate + 50p)*1e9
let train_early_ns = (tearly + 50p)*1e9
echo "train_start_late_ns = $&train_late_ns"
echo "train_start_early_ns = $&train_early_ns"
set tearly_value = "$&tearly"
let tend = tlate + (cycles + 0.5)/fref + 1n
let tend_early = tearly + (cycles + 0.5)/fref + 1n
set tend_early_value = "$&tend_early"
alterparam tdref = $&tlate
reset
tran 8p $&tend 0 8p
let ref = v(ref_pfd)
let div = v(xpll.div)
let vp = v(xpll.vp)
let vi = v(xpll.vi)
let vdd = v(vdd_ip)
let idd = i(vip)
wrdata cycles_late.dat ref div vp vi vdd idd
rusage

alterparam tdref = $tearly_value
reset
tran 8p $tend_early_value 0 8p
let ref = v(ref_pfd)
let div = v(xpll.div)
let vp = v(xpll.vp)
let vi = v(xpll.vi)
let vdd = v(vdd_ip)
let idd = i(vip)
wrdata cycles_early.dat ref div vp vi vdd idd
rusage
.endc
.end
