VCO impulse sensitivity from small charge kicks on outp and on the tail node
.include spice/vco.spice
.param band=10

* SUPPLIES
vip vdd_ip 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
vb0 bn0 0 {vdd*(1-(band%2))}
vb1 bn1 0 {vdd*(1-(floor(band/2)%2))}
vb2 bn2 0 {vdd*(1-(floor(band/4)%2))}
vb3 bn3 0 {vdd*(1-(floor(band/8)%2))}
xi0 b0 bn0 vdd_bench 0 sg13g2_inv_1
xi1 b1 bn1 vdd_bench 0 sg13g2_inv_1
xi2 b2 bn2 vdd_bench 0 sg13g2_inv_1
xi3 b3 bn3 vdd_bench 0 sg13g2_inv_1

* BIAS, OSCILLATOR AND BUFFER
* vp sits on vref as it does through R in the proportional pump, vi on vmid.
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xvco vdd_ip 0 outp outn b0 b1 b2 b3 vref vmid vbias_tail vbp vgate vco
xbuffer vdd_ip 0 outp outn lo_p lo_n clk_div lo_buffer
xswing vdd_ip 0 high outp outn swing_ok swing_detect

* LOADS
xpump_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xpump_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
clop lo_p 0 150f
clon lo_n 0 150f
* 20 fF of the divider's clock input stands in for the divider. It loads the buffer and not the
* tank, and its fast internal edges forced short time steps.
cdiv clk_div 0 20f

* START-UP
* The differential kick of 0.68 pC, about two thirds of the tank's peak charge, brings the swing
* to its level in about 6 ns, where the 2 fC kick alone took 14 ns.
vstart start 0 pulse(0 {vdd} 0.1n 20p 20p 100n 200n)
cstart start outp 2f
istart outn outp pulse(0 45m 0.1n 5p 5p 10p 1)
.ic v(clk_div)=0
.option rshunt=1e10
.option method=trap klu

* KICKS
* Triangular current pulses of 8 ps base, written here by wicktail/noise.py, one stretch of
* cycles each, tail kicks first. The first kick on each node is repeated at twice the charge to
* check that the steps stay linear.
ikick_tank 0 outp 0
ikick_tail 0 xvco.tail_top 0

.control
set num_threads=1
tran 2p 60n 0 8p
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata isf.dat vd
meas tran swing max vd from=20n to=30n
echo "isf_swing_v = $&swing"
.endc
.end
