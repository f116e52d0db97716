* vco_tune: bands, gains, swing and lock points of the VCO
.include spice/vco.spice
.option method=trap

.param vp_v={vdd/2} vi_v={vdd/2} code=0

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vcore vdd_vco 0 {vdd}
iref ref 0 50u
xref ref ref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
vpc vp 0 {vp_v}
vic vi 0 {vi_v}

* REPLICAS FOR VBP AND VGATE
* The replicas give 0.319 V and 1.047 V at tt. Ideal buffers stand in for the bias block here.
irp rp 0 65u
xrp rp rp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
bvbp vbp 0 v=v(rp)-0.3
vmid mid 0 {vdd/2}
irn vdd rn 8u
xrn rn rn mid 0 sg13_lv_nmos w=2u l=0.5u ng=1
evgate vgate 0 rn 0 1

* BAND BITS THROUGH KIT INVERTERS
vb0 bn0 0 {vdd*(1-(code%2))}
vb1 bn1 0 {vdd*(1-(floor(code/2)%2))}
vb2 bn2 0 {vdd*(1-(floor(code/4)%2))}
vb3 bn3 0 {vdd*(1-(floor(code/8)%2))}
xi0 b0 bn0 vdd 0 sg13g2_inv_1
xi1 b1 bn1 vdd 0 sg13g2_inv_1
xi2 b2 bn2 vdd 0 sg13g2_inv_1
xi3 b3 bn3 vdd 0 sg13g2_inv_1

* VCO AND LOAD
xvco vdd_vco 0 outp outn b0 b1 b2 b3 vp vi ref vbp vgate vco
cload_p outp 0 50f
cload_n outn 0 50f

* 40 fC start kick
ikick outn outp pulse(0 200u 0.1n 50p 50p 200p)

.control
set noaskquit
setplot new
set results = $curplot
let fvlo = 0*vector(16)
let fvmid = 0*vector(16)
let fvhi = 0*vector(16)

* OPERATING POINT
op
let supply_op = v(vdd)
set run = $curplot
setplot $results
let supply = {$run}.supply_op
let vmid_v = supply/2
setplot $run
let cm_dc = (v(outp) + v(outn))/2
let nmos_sat_mv = 1000*(v(outp) - @n.xvco.xcore.xmn1.nsg13_lv_nmos[vdss])
let pmos_sat_mv = 1000*(v(xvco.tail_bot) - v(outp) - abs(@n.xvco.xcore.xmp1.nsg13_lv_pmos[vdss]))
let vbp_dc = v(vbp)
let vgate_dc = v(vgate)
echo "vbp_v = $&vbp_dc"
echo "vgate_v = $&vgate_dc"
echo "drain_cm_dc_v = $&cm_dc"
echo "nmos_sat_margin_mv = $&nmos_sat_mv"
echo "pmos_sat_margin_mv = $&pmos_sat_mv"
setplot $results
destroy $run

* NOMINAL POINT, BAND 0 AT VMID
tran 4p 60n 0 8p
let vd = v(outp) - v(outn)
meas tran t1 when vd=0 rise=1 td=40n
meas tran t2 when vd=0 rise=21 td=40n
meas tran swing max vd from=40n to=60n
meas tran itail avg i(vcore) from=40n to=60n
meas tran top avg v(xvco.tail_top) from=40n to=60n
meas tran pavg avg v(outp) from=40n to=60n
meas tran navg avg v(outn) from=40n to=60n
let settle = 0.9*swing
meas tran tstart when vd=settle rise=1
let f = 20/(t2 - t1)/1e9
let itail_ma = -1000*itail
let vsd = {$results}.supply - top
let cm = (pavg + navg)/2
echo "f_nominal_ghz = $&f"
echo "tail_current_ma = $&itail_ma"
echo "swing_diff_peak_v = $&swing"
echo "tail_vsd_v = $&vsd"
echo "drain_cm_v = $&cm"
let tstart_ns = 1e9*tstart
echo "startup_ns = $&tstart_ns"
set run = $curplot
setplot $results
destroy $run

* MISMATCH, MN1 5% WIDE
reset
alter @n.xvco.xcore.xmn1.nsg13_lv_nmos[w] = 42u
op
let nmos_sat_mv = 1000*(v(outp) - @n.xvco.xcore.xmn1.nsg13_lv_nmos[vdss])
let pmos_sat_mv = 1000*(v(xvco.tail_bot) - v(outn) - abs(@n.xvco.xcore.xmp2.nsg13_lv_pmos[vdss]))
echo "mismatch_nmos_sat_margin_mv = $&nmos_sat_mv"
echo "mismatch_pmos_sat_margin_mv = $&pmos_sat_mv"
set run = $curplot
setplot $results
destroy $run
tran 4p 40n 0 8p
meas tran pavg avg v(outp) from=30n to=40n
let vd = v(outp) - v(outn)
meas tran swing max vd from=30n to=40n
echo "mismatch_drain_cm_v = $&pavg"
echo "mismatch_swing_diff_peak_v = $&swing"
set run = $curplot
setplot $results
destroy $run

* SIXTEEN BANDS AT VLO, VMID AND VHI
let band = 0
while band < 16
  let step = 0
  while step < 3
    let vctl = supply*(0.25 + 0.25*step)
    alterparam code = $&band
    alterparam vi_v = $&vctl
    reset
    tran 4p 40n 0 8p
    let vd = v(outp) - v(outn)
    meas tran t1 when vd=0 rise=1 td=30n
    meas tran t2 when vd=0 rise=21 td=30n
    let f = 20/(t2 - t1)/1e9
    set run = $curplot
    setplot $results
    if step = 0
      let fvlo[band] = {$run}.f
    end
    if step = 1
      let fvmid[band] = {$run}.f
    end
    if step = 2
      let fvhi[band] = {$run}.f
    end
    destroy $run
    let step = step + 1
  end
  let band = band + 1
end
alterparam vi_v = $&vmid_v

setplot $results
let band = 0
while band < 16
  let flo = fvlo[band]
  let fmid = fvmid[band]
  let fhi = fvhi[band]
  set name = "f_b$&band"
  echo "{$name}_vlo_ghz = $&flo"
  echo "{$name}_vmid_ghz = $&fmid"
  echo "{$name}_vhi_ghz = $&fhi"
  let band = band + 1
end
let range = 1000*(fvhi - fvlo)
let value = range[0]
echo "vi_range_b0_mhz = $&value"
let value = range[15]
echo "vi_range_b15_mhz = $&value"
let value = vecmin(range)
echo "vi_range_min_mhz = $&value"

* Band k+1 lies below band k, so overlap is the top of k+1 less the bottom of k.
let overlap = 0*vector(15)
let band = 0
while band < 15
  let overlap[band] = 1000*(fvhi[band + 1] - fvlo[band])
  let band = band + 1
end
let value = vecmin(overlap)
echo "overlap_min_mhz = $&value"
let steps = 1000*(fvmid[0,14] - fvmid[1,15])
let value = mean(steps)
echo "band_step_mean_mhz = $&value"

* GAINS AT VMID
* The middle band is the one nearest 2.44 GHz.
let distance = abs(fvmid - 2.44)
let mid_band = 0
let band = 0
while band < 16
  if distance[band] < distance[mid_band]
    let mid_band = band
  end
  let band = band + 1
end
echo "gain_band = $&mid_band"
compose gain_bands values 0 15 0
let gain_bands[2] = mid_band
let kvp = 0*vector(3)
let kvi = 0*vector(3)
let index = 0
while index < 3
  let band = gain_bands[index]
  let trial = 0
  while trial < 4
    let vpoint = vmid_v + 0.2*(trial % 2) - 0.1
    alterparam code = $&band
    if trial < 2
      alterparam vp_v = $&vpoint
      alterparam vi_v = $&vmid_v
    else
      alterparam vp_v = $&vmid_v
      alterparam vi_v = $&vpoint
    end
    reset
    tran 4p 40n 0 8p
    let vd = v(outp) - v(outn)
    meas tran t1 when vd=0 rise=1 td=30n
    meas tran t2 when vd=0 rise=21 td=30n
    let f = 20/(t2 - t1)/1e9
    set run = $curplot
    setplot $results
    if trial = 0
      let kvp[index] = -{$run}.f
    end
    if trial = 1
      let kvp[index] = 5000*(kvp[index] + {$run}.f)
    end
    if trial = 2
      let kvi[index] = -{$run}.f
    end
    if trial = 3
      let kvi[index] = 5000*(kvi[index] + {$run}.f)
    end
    destroy $run
    let trial = trial + 1
  end
  let index = index + 1
end
alterparam vp_v = $&vmid_v
alterparam vi_v = $&vmid_v
let value = kvp[2]
echo "kvp_mhz_per_v = $&value"
let value = kvi[2]
echo "kvi_mhz_per_v = $&value"
let value = kvp[0]
echo "kvp_b0_mhz_per_v = $&value"
let value = kvi[0]
echo "kvi_b0_mhz_per_v = $&value"
let value = kvp[1]
echo "kvp_b15_mhz_per_v = $&value"
let value = kvi[1]
echo "kvi_b15_mhz_per_v = $&value"

* LOCK POINTS FOR N = 30 AND 31
* The band nearest the target at vmid is taken, vi is read from the table and refined by two secant steps.
compose targets values 2.40 2.48
let index = 0
while index < 2
  let target = targets[index]
  let distance = abs(fvmid - target)
  let lock_band = 0
  let band = 0
  while band < 16
    if distance[band] < distance[lock_band]
      let lock_band = band
    end
    let band = band + 1
  end
  let fa = fvmid[lock_band]
  let va = vmid_v
  if target > fa
    let fb = fvhi[lock_band]
    let vb = 0.75*supply
  else
    let fb = fvlo[lock_band]
    let vb = 0.25*supply
  end
  let vnew = va + (target - fa)*(vb - va)/(fb - fa)
  let iteration = 0
  while iteration < 2
    alterparam code = $&lock_band
    alterparam vi_v = $&vnew
    reset
    tran 4p 40n 0 8p
    let vd = v(outp) - v(outn)
    meas tran t1 when vd=0 rise=1 td=30n
    meas tran t2 when vd=0 rise=21 td=30n
    let f = 20/(t2 - t1)/1e9
    set run = $curplot
    setplot $results
    let fnew = {$run}.f
    destroy $run
    let vnext = vnew + (target - fnew)*(vnew - va)/(fnew - fa)
    let va = vnew
    let fa = fnew
    let vnew = vnext
    let iteration = iteration + 1
  end
  let error_mhz = 1000*(fa - target)
  if index = 0
    echo "lock_n30_band = $&lock_band"
    echo "lock_n30_vi_v = $&va"
    echo "lock_n30_error_mhz = $&error_mhz"
  else
    echo "lock_n31_band = $&lock_band"
    echo "lock_n31_vi_v = $&va"
    echo "lock_n31_error_mhz = $&error_mhz"
  end
  let index = index + 1
end
.endc
.end
