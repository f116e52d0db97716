Pump currents against output voltage, loop filter and enable recovery, with the bias cell
.param pcode=24 icode=5 tenable=0.2u tstop=3u
.csparam tstop_value={tstop}

* SUPPLIES
vip vdd_ip 0 {vdd}
vprop vdd_prop 0 {vdd}
vint vdd_int 0 {vdd}
vbench vdd_bench 0 {vdd}

* STATIC INPUTS
* Every level comes from a kit inverter whose input the control section sets to 0 or vdd.
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
vup_in up_in 0 {vdd}
vupb_in upb_in 0 0
vdn_in dn_in 0 {vdd}
vdnb_in dnb_in 0 0
xinv_up up up_in vdd_bench 0 sg13g2_inv_2
xinv_upb upb upb_in vdd_bench 0 sg13g2_inv_2
xinv_dn dn dn_in vdd_bench 0 sg13g2_inv_2
xinv_dnb dnb dnb_in vdd_bench 0 sg13g2_inv_2
vpc0 pc0_in 0 {vdd*(1 - (pcode%2))}
vpc1 pc1_in 0 {vdd*(1 - (floor(pcode/2)%2))}
vpc2 pc2_in 0 {vdd*(1 - (floor(pcode/4)%2))}
vpc3 pc3_in 0 {vdd*(1 - (floor(pcode/8)%2))}
vpc4 pc4_in 0 {vdd*(1 - (floor(pcode/16)%2))}
vpc5 pc5_in 0 {vdd*(1 - (floor(pcode/32)%2))}
xinv_pc0 pc0 pc0_in vdd_bench 0 sg13g2_inv_1
xinv_pc1 pc1 pc1_in vdd_bench 0 sg13g2_inv_1
xinv_pc2 pc2 pc2_in vdd_bench 0 sg13g2_inv_1
xinv_pc3 pc3 pc3_in vdd_bench 0 sg13g2_inv_1
xinv_pc4 pc4 pc4_in vdd_bench 0 sg13g2_inv_1
xinv_pc5 pc5 pc5_in vdd_bench 0 sg13g2_inv_1
vic0 ic0_in 0 {vdd*(1 - (icode%2))}
vic1 ic1_in 0 {vdd*(1 - (floor(icode/2)%2))}
vic2 ic2_in 0 {vdd*(1 - (floor(icode/4)%2))}
vic3 ic3_in 0 {vdd*(1 - (floor(icode/8)%2))}
xinv_ic0 ic0 ic0_in vdd_bench 0 sg13g2_inv_1
xinv_ic1 ic1 ic1_in vdd_bench 0 sg13g2_inv_1
xinv_ic2 ic2 ic2_in vdd_bench 0 sg13g2_inv_1
xinv_ic3 ic3 ic3_in vdd_bench 0 sg13g2_inv_1

* ENABLE
* en rises at tenable through 50 ohm into a kit buffer. The DC value keeps it high for the sweeps.
ven en_src 0 dc {vdd} pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
ren en_src en_in 50
xbuf_en en en_in vdd_bench 0 sg13g2_buf_1

* BIAS AND PUMPS
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xprop vdd_prop 0 up upb dn dnb pc0 pc1 pc2 pc3 pc4 pc5 low low en vref vp ibias_p pump_prop
xint vdd_int 0 up upb dn dnb ic0 ic1 ic2 ic3 low low en vlo vmid vhi vi ibias_i pump_int

* OUTPUT HOLD
* One source stands for the rest of the loop and holds both outputs through low-value kit resistors.
* The currents are read in the zero-volt sources and the voltages on the nodes themselves.
vhold hold 0 dc {vdd/2} ac 1
vmeas_p hold hold_p 0
vmeas_i hold hold_i 0
xrhold_p hold_p vp 0 rppd w=8u l=1u b=0 m=1
xrhold_i hold_i vi 0 rppd w=8u l=1u b=0 m=1
.option method=trap

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd_bench)
let vmid_op = v(vmid)
let vref_op = v(vref)
let prop_idle = -i(vprop)
let int_idle = -i(vint)
echo "tap_vmid = $&vmid_op"
echo "tap_vref = $&vref_op"
echo "prop_supply = $&prop_idle"
echo "int_supply = $&int_idle"
set high_level = "$&supply"
set low_level = 0
set vmid_value = "$&vmid_op"

* IDLE SWEEP
* up and dn both low
alter vup_in dc = $high_level
alter vupb_in dc = $low_level
alter vdn_in dc = $high_level
alter vdnb_in dc = $low_level
dc vhold 0.05 1.2 0.01
let vp_node = v(vp)
let vi_node = v(vi)
let ip = i(vmeas_p)
let ii = i(vmeas_i)
wrdata idle.dat vp_node vi_node ip ii

* UP HELD
alter vup_in dc = $low_level
alter vupb_in dc = $high_level
dc vhold 0.05 1.2 0.01
let vp_node = v(vp)
let vi_node = v(vi)
let ip = i(vmeas_p)
let ii = i(vmeas_i)
wrdata up.dat vp_node vi_node ip ii

* DN HELD
alter vup_in dc = $high_level
alter vupb_in dc = $low_level
alter vdn_in dc = $low_level
alter vdnb_in dc = $high_level
dc vhold 0.05 1.2 0.01
let vp_node = v(vp)
let vi_node = v(vi)
let ip = i(vmeas_p)
let ii = i(vmeas_i)
wrdata down.dat vp_node vi_node ip ii

* LOOP FILTER
* Admittance of each output with both pumps idle and the outputs at vmid.
alter vdn_in dc = $high_level
alter vdnb_in dc = $low_level
alter vhold dc = $vmid_value
ac dec 10 1k 100meg
let yp = i(vmeas_p)/v(vp)
let yi = i(vmeas_i)/v(vi)
let yp_real = real(yp)
let yp_imag = imag(yp)
let yi_real = real(yi)
let yi_imag = imag(yi)
wrdata filter.dat yp_real yp_imag yi_real yi_imag

* ENABLE RECOVERY
* up held from the start with the outputs at vmid, en rising at tenable. Both currents reach their
* final value to five digits within 2 us at every corner, so the run ends at 3 us.
alter vup_in dc = $low_level
alter vupb_in dc = $high_level
tran 5n $&tstop_value 0 10n
let ip = i(vmeas_p)
let ii = i(vmeas_i)
let en_node = v(en)
wrdata enable.dat ip ii en_node
.endc
.end
