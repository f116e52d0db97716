Ten reference cycles of the whole loop on transistors, started in lock with the reference late
.include spice/pll.spice
.include preset.spice

* SUPPLIES
* The IP has its own supply so that its power excludes the bench's buffer and ties.
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer. Until the train is placed, the PFD's
* reference input follows the divider itself, so that its power-up edges and the two regular
* edges that time the train meet a reference edge at the same instant and give only reset
* pulses. A single early pulse gives the buffer's delay, then the train's delay and the switch
* to the buffer are altered in the run.
vtrain ref_src 0 pulse(0 {vdd} 2n 100p 100p 2n 1)
rrefsrc ref_src ref_in 50
xrefbuf ref_buf ref_in vdd_bench 0 sg13g2_buf_4
vselect select 0 pulse(0 1 1 100p 100p 1 2)
bref ref_pfd 0 v = v(select)*v(ref_buf) + (1 - v(select))*v(xpll.div)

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

* KLU gave the same divided and reference edges as Sparse at tt in about 8% less CPU.
.option method=trap klu
.save v(ref_pfd) v(ref_src) v(ref_buf) v(xpll.div) v(xpll.vp) v(xpll.vi) v(vdd_ip) i(vip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START-UP
* The run pauses every 4 ns from the end of the oscillator's start-up until the last two divided
* edges lie a division period apart, both after the start-up. The check is a quarter period wide
* on either side, since a power-up edge comes less than 10 ns after the one before it.
let tcheck = startup + 4n
let tlimit = startup + 120n
let regular = 0
let tprev = 0
let tlast = 0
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
  if (tprev > startup) & (gap > 0.75/fref) & (gap < 1.25/fref)
    let regular = 1
  else
    if tcheck > tlimit
      echo "cycles: no two regular divided edges by $&tcheck s"
      quit 1
    end
    let tcheck = tcheck + 4n
    delete all
    stop when time > $&tcheck
    resume
  end
end

* TRAIN
* The next divided edge is taken one measured period after the last, and the train is placed so
* that its first edge reaches the PFD the offset after it.
meas tran tsrc when v(ref_src)=$&half rise=1
meas tran tbuf when v(ref_buf)=$&half rise=1
let tdelay = tbuf - tsrc
let tnext = tlast + gap
let ttrain = tnext + offset
let tlate = ttrain - tdelay - 50p
let tend = ttrain + cycles/fref + 0.5n
let tnow = time[length(time) - 1]
let tswitch = tnow + 200p
if tlate < tswitch + 1n
  echo "cycles: the train would start at $&tlate s, too close to the run's $&tnow s"
  quit 1
end
let train_late_ns = ttrain*1e9
let divider_edge_ns = tlast*1e9
let divider_period_ns = gap*1e9
let buffer_delay_ps = tdelay*1e12
echo "divider_edge_ns = $&divider_edge_ns"
echo "divider_period_ns = $&divider_period_ns"
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "train_start_late_ns = $&train_late_ns"
let vhigh = v(vdd_ip)[0]
let width = 0.5/fref - 100p
let period = 1/fref
alter @vtrain[pulse] = [ 0 $&vhigh $&tlate 100p 100p $&width $&period ]
alter @vselect[pulse] = [ 0 1 $&tswitch 100p 100p 1 2 ]
delete all
stop when time > $&tend
resume

let ref = v(ref_pfd)
let div = v(xpll.div)
let vp = v(xpll.vp)
let vi = v(xpll.vi)
let vdd = v(vdd_ip)
let idd = i(vip)
wrdata cycles_late.dat ref div vp vi vdd idd
rusage
.endc
.end
