Pump, loop filter, bias and varactor gate noise at the locked operating point
.param band=10 ip_code=24 ii_code=5 pumps_on=0 vcm=0.46 vi_lock=0.6
.param kvp=1.39e8 kvi=1.25e8

* The sparse solver is named because ngspice has no noise analysis under KLU. The operating
* point takes ngspice's default gmin stepping, which converged at every corner in under half
* the iterations of 50 steps after a 500-iteration direct try.
.option sparse

* SUPPLIES
vip vdd_ip 0 dc {vdd} ac 1
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
* Codes and the pump state come from kit inverters, so every digital input has a CMOS level.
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
vp0 pn0 0 {vdd*(1-(ip_code%2))}
vp1 pn1 0 {vdd*(1-(floor(ip_code/2)%2))}
vp2 pn2 0 {vdd*(1-(floor(ip_code/4)%2))}
vp3 pn3 0 {vdd*(1-(floor(ip_code/8)%2))}
vp4 pn4 0 {vdd*(1-(floor(ip_code/16)%2))}
vp5 pn5 0 {vdd*(1-(floor(ip_code/32)%2))}
xp0 pc0 pn0 vdd_bench 0 sg13g2_inv_1
xp1 pc1 pn1 vdd_bench 0 sg13g2_inv_1
xp2 pc2 pn2 vdd_bench 0 sg13g2_inv_1
xp3 pc3 pn3 vdd_bench 0 sg13g2_inv_1
xp4 pc4 pn4 vdd_bench 0 sg13g2_inv_1
xp5 pc5 pn5 vdd_bench 0 sg13g2_inv_1
vi0 in0 0 {vdd*(1-(ii_code%2))}
vi1 in1 0 {vdd*(1-(floor(ii_code/2)%2))}
vi2 in2 0 {vdd*(1-(floor(ii_code/4)%2))}
vi3 in3 0 {vdd*(1-(floor(ii_code/8)%2))}
xc0 ic0 in0 vdd_bench 0 sg13g2_inv_1
xc1 ic1 in1 vdd_bench 0 sg13g2_inv_1
xc2 ic2 in2 vdd_bench 0 sg13g2_inv_1
xc3 ic3 in3 vdd_bench 0 sg13g2_inv_1
vpulse pulse_n 0 {vdd*(1-pumps_on)}
vpulseb pulse_p 0 {vdd*pumps_on}
xup up pulse_n vdd_bench 0 sg13g2_inv_2
xupb upb pulse_p vdd_bench 0 sg13g2_inv_2
xdn dn pulse_n vdd_bench 0 sg13g2_inv_2
xdnb dnb pulse_p vdd_bench 0 sg13g2_inv_2

* BIAS AND PUMPS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xprop vdd_ip 0 up upb dn dnb pc0 pc1 pc2 pc3 pc4 pc5 low low high vref vp ibias_p pump_prop
xint vdd_ip 0 up upb dn dnb ic0 ic1 ic2 ic3 low low high vlo vmid vhi vi ibias_i pump_int

* INTEGRATOR HOLD
* A 1 MH coil holds vi at its locked level for the operating point and is open above 1 kHz,
* where Ci is below 13 MOhm. A coil adds no noise.
lhold vi vi_hold 1e6
vhold vi_hold 0 {vi_lock}

* VARACTOR BANK
* The tank nodes sit at their mean level while oscillating. The coil shorts them below 40 MHz.
vtank_p outp 0 {vcm}
vtank_n outn 0 {vcm}
xbank outp outn b0 b1 b2 b3 vp vi vgate 0 vco_bank

* FREQUENCY DEVIATION
* Each varactor pair sees its control node against the mean of its two gates, so fdev is the
* VCO's frequency deviation in Hz.
bfdev fdev 0 v={kvp}*(v(vp) - (v(xbank.gvp1) + v(xbank.gvp2))/2) + {kvi}*(v(vi) - (v(xbank.gvi1) + v(xbank.gvi2))/2)

* Each noise analysis solves its own operating point, so the deck runs no op of its own. The
* pumps are switched on by alter, which keeps the parsed circuit.
.control
set num_threads=1
set filetype=ascii
noise v(fdev) vip dec 10 1k 100meg 1
setplot noise1
write loop_off.raw
let supply = @vpulse[dc]
alter vpulse dc = 0
alter vpulseb dc = $&supply
noise v(fdev) vip dec 10 1k 100meg 1
setplot noise3
write loop_on.raw
.endc
.end
