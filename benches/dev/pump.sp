Charge pump currents, trim offsets and force levels

* DRIVE LEVELS
* Each pump signal s is at s0 between pulses and s1 during them, and comes from a kit inverter.
.param up0=0 up1=0 dn0=0 dn1=0 trimu=0 trimd=0 f0=0 f1=0 enable=1
.param rholdp=1m rholdi=1m vifrac=0.5 pcode=24 icode=8
.param tedge=100p period=12.5n width={1n-tedge}

* SUPPLIES
vddp vddp 0 {vdd}
vddi vddi 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* PULSED INPUTS
vsup  sup  0 pulse({vdd*(1-up0)} {vdd*(1-up1)} 5n {tedge} {tedge} {width} {period})
vsupb supb 0 pulse({vdd*up0} {vdd*up1} 5n {tedge} {tedge} {width} {period})
vsdn  sdn  0 pulse({vdd*(1-dn0)} {vdd*(1-dn1)} 5n {tedge} {tedge} {width} {period})
vsdnb sdnb 0 pulse({vdd*dn0} {vdd*dn1} 5n {tedge} {tedge} {width} {period})
rsup  sup  sup_r  50
rsupb supb supb_r 50
rsdn  sdn  sdn_r  50
rsdnb sdnb sdnb_r 50
xiup  up  sup_r  vddd vss sg13g2_inv_2
xiupb upb supb_r vddd vss sg13g2_inv_2
xidn  dn  sdn_r  vddd vss sg13g2_inv_2
xidnb dnb sdnb_r vddd vss sg13g2_inv_2

* STATIC INPUTS
vpc0 pc0 0 {vdd*(pcode - 2*floor(pcode/2))}
vpc1 pc1 0 {vdd*(floor(pcode/2) - 2*floor(pcode/4))}
vpc2 pc2 0 {vdd*(floor(pcode/4) - 2*floor(pcode/8))}
vpc3 pc3 0 {vdd*(floor(pcode/8) - 2*floor(pcode/16))}
vpc4 pc4 0 {vdd*(floor(pcode/16) - 2*floor(pcode/32))}
vpc5 pc5 0 {vdd*(floor(pcode/32) - 2*floor(pcode/64))}
vic0 ic0 0 {vdd*(icode - 2*floor(icode/2))}
vic1 ic1 0 {vdd*(floor(icode/2) - 2*floor(icode/4))}
vic2 ic2 0 {vdd*(floor(icode/4) - 2*floor(icode/8))}
vic3 ic3 0 {vdd*(floor(icode/8) - 2*floor(icode/16))}
ven  en   0 {vdd*enable}
vtu  tu   0 {vdd*trimu}
vtd  td   0 {vdd*trimd}
vf0  f0   0 {vdd*f0}
vf1  f1   0 {vdd*f1}

* REFERENCES
* vref follower of 25 ohm, ladder taps of 500 ohm
vvref vref_s 0 {vdd/2}
rvref vref_s vref 25
vvlo vlo_s 0 {0.25*vdd}
vvmid vmid_s 0 {0.5*vdd}
vvhi vhi_s 0 {0.75*vdd}
rvlo vlo_s vlo 500
rvmid vmid_s vmid 500
rvhi vhi_s vhi 500
ibp ibias_p 0 20u
ibi ibias_i 0 20u

* PROPORTIONAL PUMP
xprop vddp vss up upb dn dnb pc0 pc1 pc2 pc3 pc4 pc5 tu td en vref vp ibias_p pump_prop
cvarp vp 0 0.2p
rholdp vp vp_s {rholdp}
vholdp vp_s 0 {vdd/2}

* INTEGRAL PUMP
xint vddi vss up upb dn dnb ic0 ic1 ic2 ic3 f0 f1 en vlo vmid vhi vi ibias_i pump_int
cvari vi 0 0.2p
rholdi vi vi_s {rholdi}
vholdi vi_s 0 {vifrac*vdd}

.control
set num_threads=1
set taps = ( lo mid hi )
let tap = 1

* HELD OUTPUTS
* vp stays at vdd/2 and vi steps through the three taps. Each case runs 42 ns and
* the pulse window holds the third pulse, which starts at 30 ns.
foreach frac 0.25 0.5 0.75
  alterparam vifrac=$frac
  set t = $taps[$&tap]

  alterparam up0=1
  alterparam up1=1
  reset
  tran 10p 42n
  meas tran ipu avg i(vholdp) from=30n to=40n
  meas tran iiu avg i(vholdi) from=30n to=40n
  set pu = "$&ipu"
  set iu = "$&iiu"

  alterparam up0=0
  alterparam up1=0
  alterparam dn0=1
  alterparam dn1=1
  reset
  tran 10p 42n
  meas tran ipd avg i(vholdp) from=30n to=40n
  meas tran iid avg i(vholdi) from=30n to=40n
  set pd = "$&ipd"
  set id = "$&iid"

  alterparam dn0=0
  alterparam dn1=0
  alterparam up1=1
  reset
  tran 10p 42n
  meas tran qpu integ i(vholdp) from=27.5n to=40n
  meas tran qiu integ i(vholdi) from=27.5n to=40n
  set qpu = "$&qpu"
  set qiu = "$&qiu"

  alterparam up1=0
  alterparam dn1=1
  reset
  tran 10p 42n
  meas tran qpd integ i(vholdp) from=27.5n to=40n
  meas tran qid integ i(vholdi) from=27.5n to=40n
  set qpd = "$&qpd"
  set qid = "$&qid"
  alterparam dn1=0

  if $frac = 0.5
    let v = 1e6*$pu
    echo "prop_up_dc_ua = $&v"
    let v = -1e6*$pd
    echo "prop_dn_dc_ua = $&v"
    let v = 200*($pu + $pd)/($pu - $pd)
    echo "prop_dc_mismatch_pct = $&v"
    let v = 1e6*$qpu/1n
    echo "prop_up_pulse_ua = $&v"
    let v = -1e6*$qpd/1n
    echo "prop_dn_pulse_ua = $&v"
    let v = 200*($qpu + $qpd)/($qpu - $qpd)
    echo "prop_pulse_mismatch_pct = $&v"
  end
  let v = 1e6*$iu
  echo "int_up_dc_ua_$t = $&v"
  let v = -1e6*$id
  echo "int_dn_dc_ua_$t = $&v"
  let v = 200*($iu + $id)/($iu - $id)
  echo "int_dc_mismatch_pct_$t = $&v"
  let v = 1e6*$qiu/1n
  echo "int_up_pulse_ua_$t = $&v"
  let v = -1e6*$qid/1n
  echo "int_dn_pulse_ua_$t = $&v"
  let v = 200*($qiu + $qid)/($qiu - $qid)
  echo "int_pulse_mismatch_pct_$t = $&v"

  setplot const
  let tap = tap + 1
end
alterparam vifrac=0.5

* CODE RANGE ENDS
* Held currents at vmid, prop codes 10 and 63 with int codes 1 and 15.
foreach pc 10 63
  set ic = 1
  if $pc = 63
    set ic = 15
  end
  alterparam pcode=$pc
  alterparam icode=$ic
  alterparam up0=1
  alterparam up1=1
  reset
  tran 10p 42n
  meas tran ipu avg i(vholdp) from=30n to=40n
  meas tran iiu avg i(vholdi) from=30n to=40n
  set pu = "$&ipu"
  set iu = "$&iiu"
  alterparam up0=0
  alterparam up1=0
  alterparam dn0=1
  alterparam dn1=1
  reset
  tran 10p 42n
  meas tran ipd avg i(vholdp) from=30n to=40n
  meas tran iid avg i(vholdi) from=30n to=40n
  alterparam dn0=0
  alterparam dn1=0
  let v = 1e6*$pu
  echo "prop_up_dc_ua_code_$pc = $&v"
  let v = -1e6*ipd
  echo "prop_dn_dc_ua_code_$pc = $&v"
  let v = 200*($pu + ipd)/($pu - ipd)
  echo "prop_dc_mismatch_pct_code_$pc = $&v"
  let v = 1e6*$iu
  echo "int_up_dc_ua_code_$ic = $&v"
  let v = -1e6*iid
  echo "int_dn_dc_ua_code_$ic = $&v"
  let v = 200*($iu + iid)/($iu - iid)
  echo "int_dc_mismatch_pct_code_$ic = $&v"
end
alterparam pcode=24
alterparam icode=8

* IDLE SUPPLY AND LEAKAGE
reset
tran 10p 42n
meas tran ip avg i(vddp) from=30n to=40n
meas tran ii avg i(vddi) from=30n to=40n
meas tran lp avg i(vholdp) from=30n to=40n
meas tran li avg i(vholdi) from=30n to=40n
let v = -1e6*ip
echo "prop_supply_ua = $&v"
let v = -1e6*ii
echo "int_supply_ua = $&v"
let v = 1e6*lp
echo "prop_idle_ua = $&v"
let v = 1e6*li
echo "int_idle_ua = $&v"

* DISABLED WITH UP HELD
alterparam enable=0
alterparam up0=1
alterparam up1=1
reset
tran 10p 42n
meas tran offp avg i(vholdp) from=30n to=40n
meas tran offi avg i(vholdi) from=30n to=40n
let v = 1e6*offp
echo "prop_off_ua = $&v"
let v = 1e6*offi
echo "int_off_ua = $&v"
alterparam enable=1

* FORCE LEVELS
* up stays held, so the integral pump must steer its current away from vi.
alterparam rholdi=1e12
alterparam f0=1
reset
tran 100p 100n
let v = v(vi)
let v = v[length(v)-1]
echo "force_lo_v = $&v"
let v = 1e3*(v(vi) - v(vlo_s))
let v = v[length(v)-1]
echo "force_lo_error_mv = $&v"
alterparam f0=0
alterparam f1=1
reset
tran 100p 100n
let v = v(vi)
let v = v[length(v)-1]
echo "force_mid_v = $&v"
let v = 1e3*(v(vi) - v(vmid_s))
let v = v[length(v)-1]
echo "force_mid_error_mv = $&v"
alterparam f0=1
reset
tran 100p 100n
let v = v(vi)
let v = v[length(v)-1]
echo "force_hi_v = $&v"
let v = 1e3*(v(vi) - v(vhi_s))
let v = v[length(v)-1]
echo "force_hi_error_mv = $&v"
alterparam f0=0
alterparam f1=0
alterparam up0=0
alterparam up1=0
alterparam rholdi=1m

* TRIM OFFSETS
* vp is free, so it settles with R and Cp from the operating point.
alterparam rholdp=1e12
alterparam trimu=1
reset
tran 100p 100n
let v = 1e3*(v(vp) - v(vref))
let v = v[length(v)-1]
echo "trim_up_mv = $&v"
alterparam trimu=0
alterparam trimd=1
reset
tran 100p 100n
let v = 1e3*(v(vp) - v(vref))
let v = v[length(v)-1]
echo "trim_dn_mv = $&v"
.endc
.end
