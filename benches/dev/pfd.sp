PFD pulse widths, reset delay and lock flag at 80 MHz
.option method=trap klu
* Five PFDs share one operating point, which at ss and -40 C needs more than the default 100
* Newton iterations. With the default, gmin stepping then ends in NaN and the run stops.
* Plain Newton never converges here at any corner, so it is skipped (noopiter) and gmin
* stepping, which starts from zero either way, finds the same operating point.
.option itl1=400 noopiter
.param tref=12.5n tedge=100p tstart=2n
.csparam vdd_half={vdd/2}
.csparam vdd_value={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vpfd vdd_pfd 0 {vdd}     $ aligned case only, for its supply current

* REFERENCE AND DIVIDER EDGES
.subckt edges vdd vss ref div skew=0
vref ref_src vss pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv div_src vss pulse(0 {vdd} {tstart+skew} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref_in 50
rdiv div_src div_in 50
xref ref ref_in vdd vss sg13g2_buf_4
xdiv div div_in vdd vss sg13g2_buf_4
.ends edges

* PUMP SWITCH AND CONTROLLER LOADS
* Gates of the steering switches of pump_prop and pump_int. Source and drain of each switch sit
* together on a tap near their level in the loop (PMOS 0.7 V, NMOS 0.5 V), so the gate sees its
* channel as it does there without a DC path. late drives a controller flop.
.subckt loads up upb dn dnb late vdd
* channel taps
xtap_top vdd tap_p 0 rppd w=1u l=96u m=1 b=0
xtap_mid tap_p tap_n 0 rppd w=1u l=38u m=1 b=0
xtap_bottom tap_n 0 0 rppd w=1u l=96u m=1 b=0
xtap_p_decap tap_p 0 cap_cmim w=36u l=36u m=1
xtap_n_decap tap_n 0 cap_cmim w=36u l=36u m=1
xprop_up tap_p up tap_p vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1
xprop_upb tap_p upb tap_p vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1
xint_up tap_p up tap_p vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xint_upb tap_p upb tap_p vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xprop_dn tap_n dn tap_n 0 sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xprop_dnb tap_n dnb tap_n 0 sg13_lv_nmos w=24u l=0.13u ng=6 m=1
xint_dn tap_n dn tap_n 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xint_dnb tap_n dnb tap_n 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xwire_up up 0 cparasitic C=10f
xwire_upb upb 0 cparasitic C=10f
xwire_dn dn 0 cparasitic C=10f
xwire_dnb dnb 0 cparasitic C=10f
xwire_late late 0 cparasitic C=10f
xlate_flop late_q late vdd 0 sg13g2_buf_1
.ends loads

* CASES
xedges_aligned vdd vss ref_aligned div_aligned edges skew=0
xpfd_aligned vdd_pfd vss ref_aligned div_aligned up_aligned upb_aligned dn_aligned dnb_aligned late_aligned pfd
xloads_aligned up_aligned upb_aligned dn_aligned dnb_aligned late_aligned vdd loads

xedges_lag05 vdd vss ref_lag05 div_lag05 edges skew=0.5n
xpfd_lag05 vdd vss ref_lag05 div_lag05 up_lag05 upb_lag05 dn_lag05 dnb_lag05 late_lag05 pfd
xloads_lag05 up_lag05 upb_lag05 dn_lag05 dnb_lag05 late_lag05 vdd loads

xedges_lead05 vdd vss ref_lead05 div_lead05 edges skew=-0.5n
xpfd_lead05 vdd vss ref_lead05 div_lead05 up_lead05 upb_lead05 dn_lead05 dnb_lead05 late_lead05 pfd
xloads_lead05 up_lead05 upb_lead05 dn_lead05 dnb_lead05 late_lead05 vdd loads

xedges_lag3 vdd vss ref_lag3 div_lag3 edges skew=3n
xpfd_lag3 vdd vss ref_lag3 div_lag3 up_lag3 upb_lag3 dn_lag3 dnb_lag3 late_lag3 pfd
xloads_lag3 up_lag3 upb_lag3 dn_lag3 dnb_lag3 late_lag3 vdd loads

xedges_lead3 vdd vss ref_lead3 div_lead3 edges skew=-3n
xpfd_lead3 vdd vss ref_lead3 div_lead3 up_lead3 upb_lead3 dn_lead3 dnb_lead3 late_lead3 pfd
xloads_lead3 up_lead3 upb_lead3 dn_lead3 dnb_lead3 late_lead3 vdd loads

* Widths are read at the second reference edge and late over the cycle after it. Steps of up to
* 25 ps moved the reset delay by 0.7 ps and ref_to_up by 4 ps against 8 ps steps, and 50 ps moved
* the reset delay by 3.3 ps, at tt. The third edge, read before, gave the same widths and flags
* within 0.02 ps at every corner. The run stops at the third reference edge, which no figure reads.
.tran 4p 27n 0 25p

.control
run
let half = vdd_half
set window = 11n

* Raw measures carry a prefix and go to /dev/null. A bare name such as up_lag3
* would shadow the node of the same name, and only the figures below reach the log.

* PULSE WIDTHS
meas tran w_up_aligned trig v(up_aligned) val=$&half rise=1 td=$window targ v(up_aligned) val=$&half fall=1 td=$window > /dev/null
meas tran w_dn_aligned trig v(dn_aligned) val=$&half rise=1 td=$window targ v(dn_aligned) val=$&half fall=1 td=$window > /dev/null
meas tran w_up_lag05 trig v(up_lag05) val=$&half rise=1 td=$window targ v(up_lag05) val=$&half fall=1 td=$window > /dev/null
meas tran w_dn_lead05 trig v(dn_lead05) val=$&half rise=1 td=$window targ v(dn_lead05) val=$&half fall=1 td=$window > /dev/null
meas tran w_up_lag3 trig v(up_lag3) val=$&half rise=1 td=$window targ v(up_lag3) val=$&half fall=1 td=$window > /dev/null
meas tran w_dn_lead3 trig v(dn_lead3) val=$&half rise=1 td=$window targ v(dn_lead3) val=$&half fall=1 td=$window > /dev/null
let reset_delay_ps = (w_up_aligned + w_dn_aligned)*0.5e12
let up_aligned_ps = w_up_aligned*1e12
let dn_aligned_ps = w_dn_aligned*1e12
let up_lag05_ps = w_up_lag05*1e12
let dn_lead05_ps = w_dn_lead05*1e12
let up_lag3_ps = w_up_lag3*1e12
let dn_lead3_ps = w_dn_lead3*1e12
echo "reset_delay_ps = $&reset_delay_ps"
echo "up_width_aligned_ps = $&up_aligned_ps"
echo "dn_width_aligned_ps = $&dn_aligned_ps"
echo "up_width_lag05_ps = $&up_lag05_ps"
echo "dn_width_lead05_ps = $&dn_lead05_ps"
echo "up_width_lag3_ps = $&up_lag3_ps"
echo "dn_width_lead3_ps = $&dn_lead3_ps"

* REF TO UP AND OUTPUT SKEW
meas tran t_ref when v(ref_lag05)=$&half rise=1 td=$window > /dev/null
meas tran t_up_rise when v(up_lag05)=$&half rise=1 td=$window > /dev/null
meas tran t_upb_fall when v(upb_lag05)=$&half fall=1 td=$window > /dev/null
meas tran t_up_fall when v(up_lag05)=$&half fall=1 td=$window > /dev/null
meas tran t_upb_rise when v(upb_lag05)=$&half rise=1 td=$window > /dev/null
meas tran t_dn_rise when v(dn_lead05)=$&half rise=1 td=$window > /dev/null
meas tran t_dnb_fall when v(dnb_lead05)=$&half fall=1 td=$window > /dev/null
meas tran t_dn_fall when v(dn_lead05)=$&half fall=1 td=$window > /dev/null
meas tran t_dnb_rise when v(dnb_lead05)=$&half rise=1 td=$window > /dev/null
meas tran t_up_cross when v(up_lag05)=v(upb_lag05) cross=1 td=$window > /dev/null
meas tran v_up_cross find v(up_lag05) at=$&t_up_cross > /dev/null
meas tran t_dn_cross when v(dn_lead05)=v(dnb_lead05) cross=1 td=$window > /dev/null
meas tran v_dn_cross find v(dn_lead05) at=$&t_dn_cross > /dev/null
let ref_to_up_ps = (t_up_rise - t_ref)*1e12
let up_skew_rise_ps = (t_upb_fall - t_up_rise)*1e12
let up_skew_fall_ps = (t_upb_rise - t_up_fall)*1e12
let dn_skew_rise_ps = (t_dnb_fall - t_dn_rise)*1e12
let dn_skew_fall_ps = (t_dnb_rise - t_dn_fall)*1e12
let up_cross_v = v_up_cross
let dn_cross_v = v_dn_cross
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "up_skew_rise_ps = $&up_skew_rise_ps"
echo "up_skew_fall_ps = $&up_skew_fall_ps"
echo "dn_skew_rise_ps = $&dn_skew_rise_ps"
echo "dn_skew_fall_ps = $&dn_skew_fall_ps"
echo "up_cross_v = $&up_cross_v"
echo "dn_cross_v = $&dn_cross_v"

* PULSE TIMER
meas tran t_either when v(xpfd_lag3.either)=$&half rise=1 td=$window > /dev/null
meas tran t_long when v(xpfd_lag3.long)=$&half rise=1 td=$window > /dev/null
let long_delay_ps = (t_long - t_either)*1e12
echo "long_delay_ps = $&long_delay_ps"

* LATE FLAG
* late is read over the second reference cycle, clear of the edges at 14.5 ns and 27 ns.
* A late that changes inside that cycle prints as -1.
foreach case aligned lag05 lead05 lag3 lead3
  meas tran late_low min v(late_$case) from=15.8n to=26.8n > /dev/null
  meas tran late_high max v(late_$case) from=15.8n to=26.8n > /dev/null
  let flag = (late_low gt half) - (late_high lt half) + 1
  if flag eq 2
    echo "late_$case = 1"
  else
    if flag eq 0
      echo "late_$case = 0"
    else
      echo "late_$case = -1"
    end
  end
end

* POWER
meas tran i_pfd avg i(vpfd) from=14.5n to=27n > /dev/null
let power_uw = -i_pfd*vdd_value*1e6
echo "pfd_power_uw = $&power_uw"
.endc
.end
