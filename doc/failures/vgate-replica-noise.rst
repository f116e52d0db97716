Varactor gate bias carried the replica's noise to the tank (bias, vco_bank)
==========================================================================

With the four varactor gate resistors of vco_bank lowered from 52 kΩ to 5.0 kΩ, we checked what vgate itself brings. A .noise run of the bias cell alone at tt (a scratch deck with the pump reference diodes as loads) gave 42 nV/√Hz at 1 MHz and 81 nV/√Hz at 100 kHz on vgate. vgate was the unfiltered output of the varactor replica (8 µA into a 2u/0.5u NMOS diode on vref), and its output resistance of a few kΩ would need several hundred pF of cap_cmim to filter at 1 MHz. Since vgate moves every varactor gate together, it acts through Kvp and Kvi at once (about 270 MHz/V at band 7), which by hand puts it near −102 dBc/Hz at 1 MHz, ten times the power of the gate resistors. The gates draw no DC current, so the replica now feeds vgate through a 2 MΩ rppd with 10 pF of cap_cmim, precharged through a transmission gate on pre like the vref filter. The same deck with vco_bank connected then gives 4.3 nV/√Hz at 1 MHz on vgate, most of it the gate resistors' own noise, and vgate sits 0.4 mV below the replica from the gate leakage.
