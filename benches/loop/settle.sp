Settling of a 0.5 ns reference step, transistor bias, PFD and pumps with the fitted oscillator and divider
.include preset.spice

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
* 50 ohm source with 100 ps edges into a kit buffer. The first pass moves the pulse so that the
* reference reaches the PFD one step after the first divided edge.
vrefsrc ref_src 0 pulse(0 {vdd} {tdref} 100p 100p {0.5/fref-100p} {1/fref})
rrefsrc ref_src ref_in 50
xrefbuf ref_pfd ref_in vdd_bench 0 sg13g2_buf_4

* TRANSISTOR BLOCKS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpfd vdd_ip 0 ref_pfd div up upb dn dnb late pfd
xprop vdd_ip 0 up upb dn dnb cp0 cp1 cp2 cp3 cp4 cp5 low low high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb ci0 ci1 ci2 ci3 low low high vlo vmid vhi vi ibias_i pump_int

* OSCILLATOR LOAD ON THE BIAS
* The tail device of vco_core, with the tail node held near its running level.
xtail tail vbias_tail vdd_ip vdd_ip sg13_lv_pmos w=300u l=0.5u ng=60
ctail vdd_ip tail 1p
rtail tail 0 300

* OSCILLATOR AND DIVIDER AS ONE PHASE INTEGRATOR
* Excess phase of the divided clock in cycles, integrated on 1 nF. dfvi and dfvp are the band's
* fitted offsets from N*fref, piecewise linear in vi and vp, so the time step follows the
* reference edges and not the oscillator.
bphase 0 phase i = 1e-9*(dfvi(v(vi)) + dfvp(v(vp)))/n
cphase phase 0 1n
bdiv div_edge 0 v = {vdd}*(0.5 + 0.5*tanh(30*sin(6.2831853*(fref*time + v(phase) - 0.25))))
xdivbuf div div_edge vdd_bench 0 sg13g2_buf_2

* START
* The PFD's first-stage nodes start low, the idle state with its clock either low or high, since
* its operating point can leave up or dn asserted.
.ic v(vi)={vi_preset} v(phase)=0
.ic v(xpfd.up_x)=0 v(xpfd.up_y)={vdd} v(xpfd.qup)=0 v(xpfd.dn_x)=0 v(xpfd.dn_y)={vdd} v(xpfd.qdn)=0
.ic v(xpfd.both_b)={vdd} v(xpfd.both_rc)={vdd} v(xpfd.rst)=0

* KLU takes about a fifth off the CPU time of this deck and leaves its figures alone.
.option method=trap klu
.save v(ref_pfd) v(ref_src) v(div) v(vp) v(vi) v(vdd_ip) i(vip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST PASS: BUFFER DELAYS
* The buffered reference crosses by 4.16 ns at every corner, so 5 ns holds all three edges. The
* reference pulse is altered in place rather than through alterparam, which would reload the deck.
let tdiv = 0
let tsrc = 0
let tbuf = 0
tran 8p 5n 0 8p
let half = 0.5*v(vdd_ip)[0]
meas tran tdiv when v(div)=$&half rise=1
meas tran tsrc when v(ref_src)=$&half rise=1
meas tran tbuf when v(ref_pfd)=$&half rise=1
if (tdiv = 0) | (tsrc = 0) | (tbuf = 0)
  echo "settle: a first-pass edge is missing"
  quit 1
end
let tnew = tdiv + step - (tbuf - tsrc) - 50p
let width = 0.5/fref - 100p
let period = 1/fref
alter @vrefsrc[pulse] = [ 0 $&vhigh $&tnew 100p 100p $&width $&period ]

* SECOND PASS: SETTLING
tran 8p $&tstop 0 $&tmax
let ref = v(ref_pfd)
let div = v(div)
let vp = v(vp)
let vi = v(vi)
let vdd = v(vdd_ip)
let idd = i(vip)
wrdata lock.dat ref div vp vi vdd idd
rusage
.endc
.end
