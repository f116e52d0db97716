* SYNTHESIZER TOP
.include spice/vco.spice
.include spice/mmd.spice

.subckt pll vdd vss ref lo_p lo_n b0 b1 b2 b3 p0 p1 p2 p3
+ cp0 cp1 cp2 cp3 cp4 cp5 ci0 ci1 ci2 ci3 force0 force1 en en_pump pre tail0 tail1 tail_bypass
+ trim_up trim_dn late vi_low vi_high swing_ok

* BIAS AND REFERENCES
xbias vdd vss en pre tail0 tail1 tail_bypass vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias

* OSCILLATOR AND BUFFER
xvco vdd vss outp outn b0 b1 b2 b3 vp vi vbias_tail vbp vgate vco
xbuffer vdd vss outp outn lo_p lo_n clk_div lo_buffer
xswing vdd vss en outp outn swing_ok swing_detect

* DIVIDER
xmmd vdd vss clk_div p0 p1 p2 p3 div mmd

* PHASE DETECTOR AND PUMPS
xpfd vdd vss ref div up upb dn dnb late pfd
xprop vdd vss up upb dn dnb cp0 cp1 cp2 cp3 cp4 cp5 trim_up trim_dn en_pump vref vp ibias_p pump_prop
xint vdd vss up upb dn dnb ci0 ci1 ci2 ci3 force0 force1 en_pump vlo vmid vhi vi ibias_i pump_int

* VI WINDOW
xwindow vdd vss en vi vlo vhi vi_low vi_high vi_window
.ends pll
