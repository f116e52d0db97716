* VCO LEVEL
* A second include of the coil model elsewhere in a deck only draws a redefinition warning.
.include spice/coil.spice

.subckt vco vdd vss outp outn b0 b1 b2 b3 vp vi vbias_tail vbp vgate
xcore vdd vss outp outn tail_top tail_bot vbias_tail vbp vco_core
xbank outp outn b0 b1 b2 b3 vp vi vgate vss vco_bank

* TANK COIL
xcoil outp outn vss coil_pi l=3n q=11

* TAIL FILTER
* 5.6 nH against about 185 fF on tail_bot (pair sources plus coil end) sits near 4.9 GHz, where its Q is quoted.
xlx tail_top tail_bot vss coil_pi l=5.6n q=10 f0=4.9e9
.ends vco
