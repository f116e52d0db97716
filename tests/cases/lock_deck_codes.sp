Lock deck with band 5, N = 27, pump codes 38 and 9
.param vi_lock=0.655
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
xpll vdd_ip 0 ref_pfd lo_p lo_n high low high low
+ high high low high
+ low high high low low high
+ high low low high
+ low low high high low low low low low
+ low late vi_low vi_high swing_ok pll
.ic v(xpll.vi)={vi_lock} v(xpll.outp)=0.55 v(xpll.outn)=0.45
.end
