Extraction cut the tuning range below band_high (vco_bank)
==========================================================

The first drawn bank (54 fF units, 15 µm of switch a unit, 790 fF fixed) passed DRC, LVS and bank_q, but the model bench on its extraction (`signoff sim signoff/pll.toml model` at each corner) put band 0 at 2.4728 GHz at the top of vi at ss_hot, under the 2.50 GHz of band_high, and the cold start at N = 31 ran off the fitted table of band 0. Band 0 at vmid fell by 97, 92 and 102 MHz at tt, ss_hot and ff_cold, but band 15 fell by only 30, 28 and 33 MHz. The bank's admittance bench, run with every bit off as well, showed why. The switch nodes carry the switch's finger metal (39 fF from sw3a to sw3b in that bank) and the capacitors' bottom plates, so the off-state capacitance of the bank rose from 58 to 113 fF (differential, tt), while the on-state rose by only the 42 fF of tank wiring and varactor gates.

Each unit is now 6.8 µm (70 fF), so a band step outruns the switch parasitics, the fixed capacitor is 690 fF to bring band 0 back up, and each switch unit is 17.5 µm (seven fingers), which holds bank_q at 47.0 at ss_hot against 43.2 with the wider units on the old switches. The admittance bench put the bank at 1179 fF in band 0 at ss_hot and 1369 fF in band 15 at ff_cold against 1200 fF and 1326 fF at most and least for 2.53 and 2.355 GHz, which leaves about 30 MHz on each range row.
