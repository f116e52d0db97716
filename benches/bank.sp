Switched bank differential admittance at 2.44 GHz, band 15, vp and vi at vmid, vgate from the bias cell
.include build/xschem/bias.spice

* SUPPLIES AND BIAS
vip vdd_ip 0 {vdd}
ven en 0 {vdd}
vpre pre 0 0
xbias vdd_ip 0 en pre pre pre pre vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpump_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xpump_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
rtail vbias_tail 0 1meg

* BANK
* Every bit on. The tank nodes sit at vmid, the oscillator's common mode within 0.1 V, and the
* drive is differential with 1 V between outp and outn.
vbit b 0 {vdd}
ecm tank_cm 0 vmid 0 1
vtank_p outp tank_cm dc 0 ac 0.5
vtank_n outn tank_cm dc 0 ac 0.5 180
xbank outp outn b b b b vmid vmid vgate 0 vco_bank

.option rshunt=1e12

.control
set num_threads=1
op
echo vgate_v = $&v(vgate)
echo vmid_v = $&v(vmid)
ac lin 1 2.44g 2.44g
let y_diff = (i(vtank_n) - i(vtank_p)) / 2
let g_diff = real(y_diff)
let b_diff = imag(y_diff)
let c_diff_ff = real(b_diff / (2 * pi * 2.44e9)) * 1e15
let q_all_in = real(b_diff / g_diff)
echo c_diff_ff = $&c_diff_ff
echo q_all_in = $&q_all_in
.endc
.end
