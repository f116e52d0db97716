Whole loop on transistors from preset codes, reference edge moved by 0.5 ns
.include spice/pll.spice

* PRESET STATE
* N = 30 (P = 14) in band 8. The model bench's fit at tt on the extracted bank puts 2.400 GHz in
* band 8 at vi = 0.606 V. In band 10 on the schematic bank this deck's own 40 ns runs needed 24 mV
* more than the fit, so vi starts at 0.630 V. Pump codes 25 and 5 are what the trim gave there with
* its earlier constant (0.901). The trim now sets 18, and this deck has not been run at that code.
.param vi_lock=0.630
.csparam startup=10n
.csparam tceiling=1u

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffer and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer, then a kit multiplexer into the PFD. Until
* the train is placed, the multiplexer passes the divider's own output, so that its power-up
* edges and the regular edges that time the train meet a reference edge at nearly the same
* instant and give only reset pulses. A single early pulse gives the buffer's delay, then the
* train's delay and the select are altered in the run.
vtrain ref_src 0 pulse(0 {vdd} 2n 100p 100p 2n 1)
rrefsrc ref_src ref_in 50
xrefbuf ref_buf ref_in vdd_bench 0 sg13g2_buf_4
vselect select 0 pulse(0 {vdd} 1 100p 100p 1 2)
xrefmux ref_pfd xpll.div ref_buf select vdd_bench 0 sg13g2_mux2_2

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

* KLU factors the loop's 3000 equations in a third of the time that Sparse takes.
.option method=trap klu
.save v(ref_pfd) v(ref_src) v(ref_buf) v(select) v(xpll.div) v(xpll.vp) v(xpll.vi) v(vdd_ip) i(vip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START-UP
* The run pauses every 4 ns from 10 ns on until the last two divided edges lie a division period
* apart, both after 10 ns. A power-up edge comes less than 10 ns after the one before it.
let tcheck = startup + 4n
let tlimit = startup + 120n
let regular = 0
stop when time > $&tcheck
tran 8p $&tceiling 0 8p
while regular = 0
  let half = 0.5*v(vdd_ip)[0]
  let tlast = 0
  let tprev = 0
  meas tran tlast when v(xpll.div)=$&half rise=last
  if tlast > 2n
    let tbefore = tlast - 2n
    meas tran tprev when v(xpll.div)=$&half rise=last to=$&tbefore
  end
  let gap = tlast - tprev
  if (tprev > startup) & (gap > 10n) & (gap < 15n)
    let regular = 1
  else
    if tcheck > tlimit
      echo "lock: no two regular divided edges by $&tcheck s"
      quit 1
    end
    let tcheck = tcheck + 4n
    delete all
    stop when time > $&tcheck
    resume
  end
end

* TRAIN
* The next divided edge is taken one measured period after the last, and the train reaches the
* PFD 0.5 ns after it. The multiplexer's delay is read on the divider's last edge, which it passed
* to the PFD. The run is counted in reference cycles and ends half a cycle after the 61st train
* edge. From this start the error stayed inside 30 ps from the 18th train edge on (221 ns after
* the first reference edge), and the hold window is the last 40 edges, so the settling can take
* four cycles (50 ns) longer. A slower settling puts an error over 30 ps into the hold window.
meas tran tsrc when v(ref_src)=$&half rise=1
meas tran tbuf when v(ref_buf)=$&half rise=1
meas tran tcopy when v(ref_pfd)=$&half rise=last
let tdelay = tbuf - tsrc + tcopy - tlast
let tnext = tlast + gap
let ttrain = tnext + 0.5n
let tlate = ttrain - tdelay - 50p
let tend = ttrain + 60.5*12.5n + 1n
let tnow = time[length(time) - 1]
let tswitch = tnow + 200p
if tlate < tswitch + 1n
  echo "lock: the train would start at $&tlate s, too close to the run's $&tnow s"
  quit 1
end
let vp_train = v(xpll.vp)[length(time) - 1]
let tdiv_ns = tlast*1e9
echo "divider_edge_ns = $&tdiv_ns"
echo "vp_train_start_v = $&vp_train"
let vhigh = v(vdd_ip)[0]
alter @vtrain[pulse] = [ 0 $&vhigh $&tlate 100p 100p 6.15n 12.5n ]
alter @vselect[pulse] = [ 0 $&vhigh $&tswitch 100p 100p 1 2 ]
delete all
stop when time > $&tend
resume

let ref = v(ref_pfd)
let div = v(xpll.div)
let vp = v(xpll.vp)
let vi = v(xpll.vi)
let vdd = v(vdd_ip)
let idd = i(vip)
let select = v(select)
wrdata lock.dat ref div vp vi vdd idd select
rusage
.endc
.end
