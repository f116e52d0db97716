Drain noise of a kit inverter half way through a falling output edge, for edge jitter
* The sparse solver is named because ngspice has no noise analysis under KLU.
.option sparse

* SUPPLIES
vsup vdd 0 dc {vdd} ac 1

* INVERTER
* The input is high and the output is held at half the supply, so the NMOS carries the current
* that slews the output and its noise is read through the 1 V/A sensing source.
vin in 0 {vdd}
vout out 0 {vdd/2}
hsense sense 0 vout 1
xinv out in vdd 0 sg13g2_inv_1

.control
set num_threads=1
set filetype=ascii
op
let edge_current = abs(i(vout))
echo "edge_current_a = $&edge_current"
noise v(sense) vsup dec 10 1meg 10g
setplot noise1
write edges.raw
.endc
.end
