Drain noise of the VCO's pair and tail devices at bias points over one cycle
.param tail_top_v=0.95

* The sparse solver is named because ngspice has no noise analysis under KLU.
.option sparse

* SUPPLIES
vip vdd_ip 0 dc {vdd} ac 1
vbench vdd_bench 0 {vdd}

* BIAS
xhi high vdd_bench 0 sg13g2_tiehi
xlo low vdd_bench 0 sg13g2_tielo
xbias vdd_ip 0 high low low low low vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref bias
xpump_p ibias_p ibias_p vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1
xpump_i ibias_i ibias_i vdd_ip vdd_ip sg13_lv_pmos w=2u l=0.5u ng=1

* TAIL ON THE BIAS CELL
* A copy of the VCO's tail device with its drain held at the mean tail_top level. Its noise
* current is read through a 1 V/A sensing source, which adds no noise.
vref_d ref_d 0 {tail_top_v}
href ref_o 0 vref_d 1
xref_m ref_d vbias_tail vdd_ip vdd_ip sg13_lv_pmos w=300u l=0.5u ng=60

* BIAS POINT COPIES
btotal total 0 v=v(ref_o)

.control
set num_threads=1
set filetype=ascii
noise v(total) vip dec 10 1k 10g 1
setplot noise1
write devices.raw
.endc
.end
