Tank swing too small for the LO buffer at ss and −40 °C (vco_core, bias)
========================================================================

In the crossing run of vco_start at ss_cold_low (``signoff sim crossings/pll.toml vco_start --corner ss_cold_low``, ss, 1.14 V, −40 °C, bank extracted) the tank started in 12.4 ns but settled at 0.436 V differential peak, against the 0.6 V of row vco_swing, and lo_p swung only 0.355 V with clk_div held near vdd (0.13 V of swing). The LO buffer no longer switches, so neither the mixer nor the divider gets a clock. The buffer itself is not at fault, since its own bench at the same corner gives 1.19 V into 150 fF from 0.3 V a side. The tail current is mirrored from the beta multiplier, whose branch current falls with the thermal voltage and with a wcs resistor to 3.32 µA at ss_cold_low against 5.08 µA at tt (bias bench), so the tail carries 0.91 mA against 1.41 mA. The other crossings and the CI corners keep 0.62 V (tt_wcs) or more, with the LO at full swing.

In a scratch copy of the same deck the tail reference was raised from 10 to 13 and 15 bias units. The tank then gave 0.583 and 0.669 V with lo_p at 1.19 and 1.21 V, and the voltage across the tail fell from 0.23 V to 0.20 V. A fixed raise cannot be kept, because at tt the tail already runs out of headroom near 1.4 mA (vco-tail-current.rst). No fix has been made. The tail needs a reference whose current holds up at the cold slow corner, or the bias code of the plan with a way to pick it at start-up, and vco_start should carry a row on the LO swing.

The bias cell now has a 2-bit tail code (10, 12, 14 or 16 units) and the tank a swing detector with a threshold of 0.65 V. The amplitude-step bench (``vco_amplitude``, kit flops standing for the controller's step) at ss_cold_low raises the code from 0 to 3, and the tank then swings 0.688 V with lo_p at 1.21 V (``make crossings`` on the tree of commit 743c474, bank extracted). vco_swing and vco_lo_swing are met there. The detector still reads low at code 3 at that corner, which stands in ``signoff/pending``.
