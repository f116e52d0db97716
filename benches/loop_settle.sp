Settling of a 0.5 ns reference step, behavioural oscillator, divider, PFD and pumps

* LOOP PARAMETERS
.param n=30 fref=80e6 fvco={n*fref} vmid={vdd/2}
.param kvp=150e6 kvi=75e6 ip=1m ii=100u r=2.5k cp=5p ci=12.5p
.param treset=200p tstep=0.5n tfirst=3.125n

* SUPPLY
vdd vdd 0 {vdd}
vmidsrc vref 0 {vmid}

* REFERENCE
* 50 ohm source with 100 ps edges; the edge is moved late by tstep
vrefsrc refsrc 0 pulse(0 {vdd} {tfirst+tstep-50p} 100p 100p {0.5/fref-100p} {1/fref})
rrefsrc refsrc ref 50
cref ref 0 5f

* OSCILLATOR AND DIVIDER
* excess phase of the divided output, in cycles, integrated on 1 nF
bphase 0 phase i = 1e-9*((kvp*(v(vp)-vmid) + kvi*(v(vi)-vmid))/n)
cphase phase 0 1n ic=0
bdiv div 0 v = {vdd}*(0.5 + 0.5*tanh(8*sin(6.2831853*(fref*time + v(phase) - 0.25))))

* PFD
abridge [ref div] [refd divd] adc
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1f fall_delay=1f)
aup one refd zero resetd up nup dff
adn one divd zero resetd dn ndn dff
aone one pullup
.model pullup d_pullup(load=1f)
aand [up dn] reset and
adelay reset resetd buf
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model and d_and(rise_delay=10p fall_delay=10p)
.model buf d_buffer(rise_delay={treset} fall_delay={treset})
azero zero pulldown
.model pulldown d_pulldown(load=1f)

* PUMPS
abridgeout [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
bprop vp 0 i = -ip*(v(upa)-v(dna))
rprop vref vp {r}
cprop vp 0 {cp} ic={vmid}
bint vi 0 i = -ii*(v(upa)-v(dna))
cint vi 0 {ci} ic={vmid}

* RECORD
.option method=trap
.tran 2p 2u 0 2p uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let idd = 0*time
wrdata lock.dat ref div vp vi vdd idd
.endc
.end
