PFD reset delay, input delay, supply current and late flag against phase error, loaded by the pumps
.param tref=12.5n tedge=100p tstart=2n tstop=100n split=0 timing=1 taligned=41n late_step=250p
.csparam tstop_value={tstop}
.csparam split_value={split}
.csparam timing_value={timing}
.csparam taligned_value={taligned}
.csparam late_step_value={late_step}

* SUPPLIES
vip vdd_ip 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vbench vdd_bench 0 {vdd}
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* REFERENCE AND DIVIDER EDGES
* Both come through 50 ohm into kit buffers. The divider edges carry the phase errors under test
* and are written in by the model bench.
vref_src ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv_src div_src 0 pwl({{DIV_EDGES}})
rref ref_src ref_in 50
rdiv div_src div_in 50
xbuf_ref ref ref_in vdd_bench 0 sg13g2_buf_4
xbuf_div div div_in vdd_bench 0 sg13g2_buf_4

* PHASE DETECTOR
xpfd vdd_pfd 0 ref div up upb dn dnb late pfd
clate late 0 5f

* PUMPS AT THE NOMINAL CODES
* vp rests on R to vref. vi is held at vmid through a kit resistor by a source standing for the
* rest of the loop, since the phase errors under test would walk it away.
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xprop vdd_ip 0 up upb dn dnb low low low high high low low low high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb high low high low low low high vlo vmid vhi vi ibias_i pump_int
vhold hold 0 {vdd/2}
xrhold hold vi 0 rppd w=8u l=1u b=0 m=1
* Gmin stepping fails on this deck at every corner before source stepping finds the operating
* point, and took 7 of its 10 s at tt, so Newton goes to source stepping at once.
.option method=trap klu gminsteps=0
.save v(ref) v(div) v(up) v(dn) v(late) i(vpfd)

.control
set wr_singlescale
set wr_vecnames

* ONE RUN
* Every cycle on steps of at most 50 ps. A late flag set at 1 ns of error near a threshold of
* 0.95 ns is a short pulse, which steps of 1 ns missed at ss_hot.
if $&split_value = 0
  tran 5p $&tstop_value 0 50p
  let ipfd = -i(vpfd)
  wrdata pfd.dat v(ref) v(div) v(up) v(dn) v(late) ipfd
  wrdata late.dat v(late)
else

* ALIGNED CYCLES
* Widths, delays and current are read on steps of at most 50 ps. The current is a mean over time
* points, which the step sets.
  if $&timing_value
    tran 5p $&taligned_value 0 50p
    let ipfd = -i(vpfd)
    wrdata pfd.dat v(ref) v(div) v(up) v(dn) v(late) ipfd
  end

* PHASE ERRORS
* The whole schedule again for the late flag alone, on steps of up to late_step.
  tran 5p $&tstop_value 0 $&late_step_value
  wrdata late.dat v(late)
end
.endc
.end
