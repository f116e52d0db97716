Settling of a 0.5 ns reference step, transistor bias, PFD and pumps with a behavioural oscillator and divider

* LOOP PARAMETERS
* Kvp and Kvi of band 9 from vco_tune at tt; pump codes 26 and 5 as in the lock bench
.param n=30 fref=80e6 kvp=138e6 kvi=125e6 tdref=3.5n

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE
vrefsrc ref_src 0 pulse(0 {vdd} {tdref} 100p 100p 6.15n 12.5n)
rrefsrc ref_src ref_in 50
xrefbuf ref_pfd ref_in vdd_bench 0 sg13g2_buf_4

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo

* TRANSISTOR BLOCKS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpfd vdd_ip 0 ref_pfd div up upb dn dnb late pfd
xprop vdd_ip 0 up upb dn dnb low high low high high low low low high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb high low high low low low high vlo vmid vhi vi ibias_i pump_int
* tail and varactor gate loads of the oscillator
xtail tail vbias_tail vdd_ip vdd_ip sg13_lv_pmos w=300u l=0.5u ng=60
ctail vdd_ip tail 1p
rtail tail 0 300

* OSCILLATOR AND DIVIDER, BEHAVIOURAL
* excess phase of the divided output, in cycles, integrated on 1 nF
bphase 0 phase i = 1e-9*((kvp*(v(vp)-v(vmid)) + kvi*(v(vi)-v(vmid)))/n)
cphase phase 0 1n
bdiv div 0 v = {vdd}*(0.5 + 0.5*tanh(30*sin(6.2831853*(fref*time + v(phase) - 0.25))))

.ic v(vi)=0.6 v(phase)=0
.option method=trap
.save v(ref_pfd) v(div) v(vp) v(vi) v(vdd_ip) i(vip) v(ref_src)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST PASS: BUFFER DELAY
tran 8p 6n 0 8p
meas tran tsrc when v(ref_src)=0.6 rise=1
meas tran tbuf when v(ref_pfd)=0.6 rise=1
let tnew = 3.125n + 0.5n - (tbuf - tsrc) - 50p
alterparam tdref = $&tnew
reset

* SECOND PASS: SETTLING
tran 8p 2u 0 8p
let ref = v(ref_pfd)
let div = v(div)
let vp = v(vp)
let vi = v(vi)
let vdd = v(vdd_ip)
let idd = i(vip)
wrdata lock.dat ref div vp vi vdd idd
.endc
.end
