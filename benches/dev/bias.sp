Bias block testbench
.param ten=2u tpre=2u tstep={ten + 6u} itrim=83.4u
.param tbypass={ten + 13u} tcode={ten + 14u} topen={ten + 16u}

* SUPPLIES
* Instance a (precharge used) is measured, instance b (pre held low) only for the settling comparison.
vsa vdda 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vsb vddb 0 dc {vdd} pwl(0 0 1u {vdd})
vload vddl 0 dc {vdd} pwl(0 0 1u {vdd})
vbench vddx 0 dc {vdd} pwl(0 0 1u {vdd})
vvco vddv 0 dc {vdd} pwl(0 0 1u {vdd})

* EN AND PRE THROUGH KIT INVERTERS
* The DC values set en = 1 and pre = 0 for the operating point and the noise analysis.
ven en_src 0 dc 0 pwl(0 {vdd} {ten} {vdd} {ten + 100p} 0)
ren en_src en_in 50
xinv_en en en_in vddx 0 sg13g2_inv_1
vpre_a pre_a_src 0 dc {vdd} pwl(0 0 {ten + tpre} 0 {ten + tpre + 100p} {vdd})
rpre_a pre_a_src pre_a_in 50
xinv_pre_a pre_a pre_a_in vddx 0 sg13g2_inv_1
vpre_b pre_b_src 0 dc {vdd}
rpre_b pre_b_src pre_b_in 50
xinv_pre_b pre_b pre_b_in vddx 0 sg13g2_inv_1
xtie_low low vddx 0 sg13g2_tielo

* TAIL CODE AND BYPASS THROUGH KIT BUFFERS
* The DC values hold code 0 with the bypass open. The code steps from 0 to 3 with the bypass closed.
vtail0 tail0_src 0 dc 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
rtail0 tail0_src tail0_in 50
xbuf_tail0 tail0_a tail0_in vddx 0 sg13g2_buf_1
vtail1 tail1_src 0 dc 0 pwl(0 0 {tcode} 0 {tcode + 100p} {vdd})
rtail1 tail1_src tail1_in 50
xbuf_tail1 tail1_a tail1_in vddx 0 sg13g2_buf_1
vbypass bypass_src 0 dc 0 pwl(0 0 {tbypass} 0 {tbypass + 100p} {vdd} {topen} {vdd} {topen + 100p} 0)
rbypass bypass_src bypass_in 50
xbuf_bypass bypass_a bypass_in vddx 0 sg13g2_buf_1

* DEVICES UNDER TEST
xa vdda 0 en pre_a tail0_a tail1_a bypass_a tail_a vbp_a vgate_a ibp_a ibi_a vlo_a vmid_a vhi_a vref_a bias
xb vddb 0 en pre_b low low low tail_b vbp_b vgate_b ibp_b ibi_b vlo_b vmid_b vhi_b vref_b bias

* PUMP REFERENCE LOADS
vmeas_p ibp_a ibp_ad 0
xlp_a ibp_ad ibp_ad vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 m=1
vmeas_i ibi_a ibi_ad 0
xli_a ibi_ad ibi_ad vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xlp_b ibp_b ibp_b vddb vddb sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xli_b ibi_b ibi_b vddb vddb sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* VCO TAIL COPY
* One 300u/0.5u device as in the VCO, its drain held at vdd - 0.3 V by the bench.
vtd tail_drain 0 dc {vdd - 0.3}
xtail tail_drain tail_a vddv vddv sg13_lv_pmos w=300u l=0.5u ng=60 m=1

* GATE NETWORKS
xrbp_a vbp_a vbp_gate_a 0 rppd w=0.5u l=194u b=0 m=1
xcbp_a vbp_gate_a 0 cap_cmim w=25.8u l=25.8u m=1
xrvg_a vgate_a vgate_gate_a 0 rppd w=0.5u l=194u b=0 m=1
xcvg_a vgate_gate_a 0 cap_cmim w=25.8u l=25.8u m=1
xrbp_b vbp_b vbp_gate_b 0 rppd w=0.5u l=194u b=0 m=1
xcbp_b vbp_gate_b 0 cap_cmim w=25.8u l=25.8u m=1
xrvg_b vgate_b vgate_gate_b 0 rppd w=0.5u l=194u b=0 m=1
xcvg_b vgate_gate_b 0 cap_cmim w=25.8u l=25.8u m=1

* PROPORTIONAL PUMP NETWORK ON VREF
* The trim current is pushed into vp and returns through R into vref, as in the trim.
xr_a vref_a vp_a 0 rppd w=1u l=9.4u b=0 m=1
xcp_a vp_a 0 cap_cmim w=57.7u l=57.7u m=1
itrim_a 0 vp_a dc 0 pwl(0 0 {tstep} 0 {tstep + 1n} {itrim} {tstep + 2u} {itrim} {tstep + 2u + 1n} {-itrim})
xr_b vref_b vp_b 0 rppd w=1u l=9.4u b=0 m=1
xcp_b vp_b 0 cap_cmim w=57.7u l=57.7u m=1

.option method=trap
.control

* DC OUTPUTS
op
let vref0 = v(vref_a)
set vref0 = $&vref0
echo vbias_tail = $&v(tail_a)
echo vbp = $&v(vbp_a)
echo vgate = $&v(vgate_a)
echo vlo = $&v(vlo_a)
echo vmid = $&v(vmid_a)
echo vhi = $&v(vhi_a)
echo vref = $vref0
echo ibias_p_port = $&v(ibp_a)
echo ibias_i_port = $&v(ibi_a)
let ip = -i(vmeas_p)*1e6
let ii = -i(vmeas_i)*1e6
let itail = i(vtd)*1e3
let iblock = -i(vsa)*1e6
let itotal = (-i(vsa) - i(vload))*1e6
echo ibias_p_ua = $&ip
echo ibias_i_ua = $&ii
echo vco_tail_ma = $&itail
echo supply_block_ua = $&iblock
echo supply_with_pump_loads_ua = $&itotal
let ireplica = @n.xa.xmr1.nsg13_lv_pmos[ids]*1e6
let drop = v(vdda) - v(xa.vsrc)
let iunit = @n.xa.xmt1.nsg13_lv_pmos[ids]*1e6
echo vbp_replica_ua = $&ireplica
echo vbp_replica_drop = $&drop
echo vbias_tail_ua = $&iunit
let ibeta = @n.xa.xmb1.nsg13_lv_nmos[ids]*1e6
let ibleed = @n.xa.xms1.nsg13_lv_pmos[ids]*1e6
echo beta_branch_ua = $&ibeta
echo startup_bleed_ua = $&ibleed

* DISABLED
let vsupply = v(vdda)
alter ven dc = $&vsupply
op
let ioff = -i(vsa)*1e6
echo supply_disabled_ua = $&ioff
echo vbias_tail_disabled = $&v(tail_a)
echo vbp_disabled = $&v(vbp_a)
echo vgate_disabled = $&v(vgate_a)
echo vref_disabled = $&v(vref_a)
echo vmid_disabled = $&v(vmid_a)
echo ibias_p_port_disabled = $&v(ibp_a)
alter ven dc = 0

* VREF LOAD REGULATION
* Positive current is pushed into vref through R, so the follower sinks it.
alter itrim_a dc = 200u
op
let move = (v(vref_a) - $vref0)*1e3
let rout = abs(move)/200e-3
echo vref_move_sink_200u_mv = $&move
echo vref_rout_sink_200u_ohm = $&rout
alter itrim_a dc = 83.4u
op
let move = (v(vref_a) - $vref0)*1e3
let rout = abs(move)/83.4e-3
echo vref_move_sink_83u_mv = $&move
echo vref_rout_sink_83u_ohm = $&rout
alter itrim_a dc = -83.4u
op
let move = (v(vref_a) - $vref0)*1e3
let rout = abs(move)/83.4e-3
echo vref_move_source_83u_mv = $&move
echo vref_rout_source_83u_ohm = $&rout
alter itrim_a dc = -200u
op
let move = (v(vref_a) - $vref0)*1e3
let rout = abs(move)/200e-3
echo vref_move_source_200u_mv = $&move
echo vref_rout_source_200u_ohm = $&rout
alter itrim_a dc = 0

* TAIL CODE
* Each operating point starts a new plot, so the currents are kept as variables.
let vsupply = v(vdda)
set vhigh = $&vsupply
op
let code_ma = i(vtd)*1e3
set tail_code0 = $&code_ma
alter vtail0 dc = $vhigh
op
let code_ma = i(vtd)*1e3
set tail_code1 = $&code_ma
alter vtail0 dc = 0
alter vtail1 dc = $vhigh
op
let code_ma = i(vtd)*1e3
set tail_code2 = $&code_ma
alter vtail0 dc = $vhigh
op
let code_ma = i(vtd)*1e3
set tail_code3 = $&code_ma
let ratio = $tail_code3/$tail_code0
alter vtail0 dc = 0
alter vtail1 dc = 0
echo tail_ma_code0 = $tail_code0
echo tail_ma_code1 = $tail_code1
echo tail_ma_code2 = $tail_code2
echo tail_ma_code3 = $tail_code3
echo tail_ratio_code3 = $&ratio

* VREF NOISE
* Twenty points a decade from 10 kHz put 100 kHz and 1 MHz at indices 20 and 40.
noise v(vref_a) vsa dec 20 10k 10meg
setplot previous
let nv100k = onoise_spectrum[20]*1e9
let nv1meg = onoise_spectrum[40]*1e9
echo vref_noise_100k_nv = $&nv100k
echo vref_noise_1meg_nv = $&nv1meg

* TAIL GATE NOISE
noise v(vdda,tail_a) vsa dec 20 10k 10meg
setplot previous
let nt100k = onoise_spectrum[20]*1e9
let nt1meg = onoise_spectrum[40]*1e9
echo tail_gate_noise_100k_nv = $&nt100k
echo tail_gate_noise_1m_nv = $&nt1meg

* START-UP AND PRECHARGE
* Start-up is judged before the bypass closes for the code step.
tran 1n 250u 0 10n
meas tran t_en when v(en)=0.6 rise=1
let t_quiet = t_en + 12.9u
meas tran vtail_end find v(tail_a) at=$&t_quiet
let thr_hi = vtail_end*1.01
let thr_lo = vtail_end*0.99
meas tran t_tail_hi when v(tail_a)=$&thr_hi fall=last to=$&t_quiet
let t_tail_lo = 0
meas tran t_tail_lo when v(tail_a)=$&thr_lo cross=last to=$&t_quiet
let t_lo = t_tail_lo
if t_tail_lo < t_en
  let t_lo = t_en
end
let t_settle = t_tail_hi
if t_lo > t_settle
  let t_settle = t_lo
end
let startup_ns = (t_settle - t_en)*1e9
echo startup_ns = $&startup_ns

let t_count = t_en + 2u
meas tran vref_a_count find v(vref_a) at=$&t_count
meas tran vref_b_count find v(vref_b) at=$&t_count
let err_pre = (vref_a_count - $vref0)*1e3
let err_nopre = (vref_b_count - $vref0)*1e3
echo vref_error_at_count_pre_mv = $&err_pre
echo vref_error_at_count_nopre_mv = $&err_nopre
let band = $vref0 - 1m
let t_b_settle = 0
meas tran t_b_settle when v(vref_b)=$&band cross=last
let settle_nopre_us = (t_b_settle - t_en)*1e6
echo vref_settle_1mv_nopre_us = $&settle_nopre_us

* TRIM STEP AT VREF
let t0 = t_en + 5.9u
let t1 = t_en + 6u
let t2 = t_en + 8u
let t3 = t_en + 10u
meas tran vref_before find v(vref_a) at=$&t0
meas tran vref_up_max max v(vref_a) from=$&t1 to=$&t2
meas tran vref_down_min min v(vref_a) from=$&t2 to=$&t3
meas tran vref_up_end find v(vref_a) at=$&t2
let peak_up = (vref_up_max - vref_before)*1e3
let peak_down = (vref_down_min - vref_before)*1e3
let settled_up = (vref_up_end - vref_before)*1e3
echo vref_trim_step_peak_up_mv = $&peak_up
echo vref_trim_step_peak_down_mv = $&peak_down
echo vref_trim_step_settled_up_mv = $&settled_up

* TAIL CODE STEP AND BYPASS RELEASE
* The tail current settles with the bypass closed, then the release is judged against the end of the run.
let t_step = t_en + 14u
let t_release = t_en + 16u
let t_final = t_release - 10n
meas tran itail_code3 find i(vtd) at=$&t_final
let step_error = abs(i(vtd)/itail_code3 - 1)
meas tran t_step_settle when step_error=0.02 cross=last from=$&t_step to=$&t_final
let tail_settle_ns = (t_step_settle - t_step)*1e9
echo tail_settle_ns = $&tail_settle_ns
meas tran itail_open_max max i(vtd) from=$&t_release to=250u
meas tran itail_open_min min i(vtd) from=$&t_release to=250u
meas tran itail_open_end find i(vtd) at=250u
let rise = (itail_open_max - itail_code3)/itail_code3*100
let fall = (itail_open_min - itail_code3)/itail_code3*100
let tail_bypass_step_pct = rise
if abs(fall) > abs(rise)
  let tail_bypass_step_pct = fall
end
let tail_bypass_end_pct = (itail_open_end - itail_code3)/itail_code3*100
echo tail_bypass_step_pct = $&tail_bypass_step_pct
echo tail_bypass_end_pct = $&tail_bypass_end_pct
.endc
.end
