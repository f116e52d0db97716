vi window thresholds against the bias cell's taps, vi swept up and down
* SUPPLIES
vip vdd_ip 0 {vdd}
vwin vdd_win 0 {vdd}
vbench vdd_bench 0 {vdd}
xtie_hi tie_hi vdd_bench 0 sg13g2_tiehi
xtie_lo tie_lo vdd_bench 0 sg13g2_tielo

* BIAS AND WINDOW
* vi is set through a kit resistor by a source standing for the integral pump.
xbias vdd_ip 0 tie_hi tie_lo tie_lo tie_lo tie_lo vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xload_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=23.856u l=1u ng=12
xload_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=32u l=2u ng=8
xwindow vdd_win 0 tie_hi vi vlo vhi low high vi_window
vpump vi_src 0 {vdd/2}
xrpump vi_src vi 0 rppd w=8u l=1u b=0 m=1

.control
set wr_singlescale
set wr_vecnames
op
let current = -i(vwin)
echo "window_current = $&current"
echo "tap_vlo = $&v(vlo)"
echo "tap_vhi = $&v(vhi)"
dc vpump 0.1 1.1 0.001
wrdata rising.dat v(vi) v(low) v(high)
dc vpump 1.1 0.1 -0.001
wrdata falling.dat v(vi) v(low) v(high)
.endc
.end
