* Ideal stand-ins for the bank admittance deck: a bias with fixed outputs and a bank of known
* differential admittance, 1 pF with 2609 Ohm across the tank, Q = 2 pi 2.44 GHz 1 pF 2609 Ohm = 40.0.
.subckt bias vdd vss en pre tail0 tail1 tail_bypass vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref
vmid_src vmid vss 0.6
vgate_src vgate vss 1.0
rtail vbias_tail vss 1meg
rbp vbp vss 1meg
rp ibias_p vss 1meg
ri ibias_i vss 1meg
.ends

.subckt vco_bank outp outn b0 b1 b2 b3 vp vi vgate vss
c_tank outp outn {c_tank}
r_tank outp outn {r_tank}
c_single outp vss {c_single}
.ends
