VCO tuning staircase over several bands with the bias cell, LO buffer and divider load
.include spice/vco.spice

.param vlo_v={vdd/4} vmid_v={vdd/2} vhi_v={3*vdd/4} vref_v={vdd/2}
.param near=0.1 far=0.21 wide=0.3 kick=1m cm=0.46 tstop=100n tsection=40n divider=0
.csparam tstop_value={tstop}
.csparam tsection_value={tsection}

* SUPPLIES
vip vdd_ip 0 {vdd}
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
* The band code and the control voltages follow the staircase that the model bench writes in.
vbit0 bn0 0 pwl({{BIT0}})
vbit1 bn1 0 pwl({{BIT1}})
vbit2 bn2 0 pwl({{BIT2}})
vbit3 bn3 0 pwl({{BIT3}})
xinv0 b0 bn0 vdd_bench 0 sg13g2_inv_1
xinv1 b1 bn1 vdd_bench 0 sg13g2_inv_1
xinv2 b2 bn2 vdd_bench 0 sg13g2_inv_1
xinv3 b3 bn3 vdd_bench 0 sg13g2_inv_1

* BIAS WITH THE DIODES OF THE PUMP REFERENCES
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xload_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=23.856u l=1u ng=12
xload_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=32u l=2u ng=8

* OSCILLATOR, BUFFER AND LOADS
xvco vdd_vco 0 outp outn b0 b1 b2 b3 vp vi vbias_tail vbp vgate vco
xbuffer vdd_buf 0 outp outn lo_p lo_n clk_div lo_buffer
* The detector has a supply of its own with 1 ohm of wiring: on an ideal source its supply
* branch stopped the band step at 64 ns of the upper staircase at ss_hot on a time step too small.
vdetector vdd_detector_source 0 {vdd}
rdetector vdd_detector_source vdd_detector 1
xswing vdd_detector 0 high outp outn swing_ok swing_detect
clo_p lo_p 0 150f
clo_n lo_n 0 150f
* The divider runs in the delay section alone, since it loads the buffer and not the tank and
* took a sixth of every time point of the staircase.
.if (divider == 1)
xdiv vdd_bench 0 clk_div low low div_mod div_out div23
.endif

* CONTROL NODES
* Each node has the loop filter capacitor of its pump and is set by a source standing for the
* pump through a low-value kit resistor, so that a step settles within a few ns.
* The delay section holds both nodes at the middle point from the start.
.if (divider == 1)
vpump_p vp_src 0 {vref_v}
vpump_i vi_src 0 {vmid_v}
.else
vpump_p vp_src 0 pwl({{VP}})
vpump_i vi_src 0 pwl({{VI}})
.endif
xrp vp_src vp 0 rppd w=8u l=1u b=0 m=1
xcp vp 0 cap_cmim w=40u l=40u m=2
xri vi_src vi 0 rppd w=8u l=1u b=0 m=1
xci vi 0 cap_cmim w=45.6u l=45.6u m=4

* START-UP KICK
* The tank is released from 2 mV of differential offset (about 2 fC) about its own common mode,
* and the start-up is timed from there. clk_div is held low for the operating point.
.ic v(outp)={cm+kick} v(outn)={cm-kick} v(clk_div)=0
* KLU is named for the transient, since the deck holds no noise analysis, which it would break.
.option rshunt=1e10 klu
.option method=trap
.save v(outp) v(outn) v(vp) v(vi) v(clk_div) i(vvco) i(vbuf) i(vip)
.save v(vlo) v(vmid) v(vhi) v(vref) v(vgate)

.control
set wr_singlescale
set wr_vecnames

* TAPS AT THE OPERATING POINT
op
let tap_vlo = v(vlo)
let tap_vmid = v(vmid)
let tap_vhi = v(vhi)
let tap_vref = v(vref)
let tap_vgate = v(vgate)
let bias_current = -i(vip)
let tank_cm = (v(outp) + v(outn))/2
echo "tap_vlo = $&tap_vlo"
echo "tap_vmid = $&tap_vmid"
echo "tap_vhi = $&tap_vhi"
echo "tap_vref = $&tap_vref"
echo "tap_vgate = $&tap_vgate"
echo "bias_current = $&bias_current"
alterparam vlo_v = $&tap_vlo
alterparam vmid_v = $&tap_vmid
alterparam vhi_v = $&tap_vhi
alterparam vref_v = $&tap_vref
alterparam cm = $&tank_cm
reset

* STAIRCASE
tran 8p $&tstop_value 0 8p
let vd = v(outp) - v(outn)
let ivco = -i(vvco)
let ibuf = -i(vbuf)
wrdata vco.dat vd v(vp) v(vi) v(clk_div) ivco ibuf

* DELAY SECTION
* The first band at its middle point, started again with the divider on clk_div.
alterparam divider = 1
reset
tran 8p $&tsection_value 0 8p
let vd = v(outp) - v(outn)
let ibuf = -i(vbuf)
wrdata delay.dat vd v(clk_div) ibuf
.endc
.end
