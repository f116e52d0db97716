vref noise above 20 nV/√Hz at 100 kHz when hot (bias)
======================================================

The bias bench through the crossing configuration (``signoff sim crossings/pll.toml bias``, schematic) gave 21.3 nV/√Hz at 100 kHz on vref at ss_hot and 22.3 nV/√Hz at ff_hot_low, against the 20 nV/√Hz of the architecture and 17.6 nV/√Hz at tt. The bias bench is a development deck and does not run in CI, so the ss_hot figure had not been judged before. In a copy of the ff_hot_low deck with the 2 MΩ filter resistor (RF) replaced by a noiseless resistor of the same value, vref came to 17.9 nV/√Hz, so the follower's amplifier gives about 18 nV/√Hz at 125 °C and the filter resistor about 13 nV/√Hz.

Two changes were tried and neither was kept. Doubling the filter capacitor (CF, 28 pF) gave 14.6, 18.5 and 17.5 nV/√Hz at tt, ss_hot and ff_hot_low, but the tap then precharged it too slowly, and vref was still 10.5 mV (tt), 23.3 mV (ss_hot) and 24.4 mV (ss_cold_low) below its final value at the first search count, against 0.4, 2.8 and 2.9 mV before. Doubling the filter resistor (4 MΩ, noise analysis of a scratch copy) gave 20.0 and 20.1 nV/√Hz at ss_hot and ff_hot_low. No fix has been made. The amplifier's own noise at 125 °C must come down as well, and a larger filter capacitor needs a stronger precharge path than the ladder tap.

The amplifier now runs at 60 µA with a 160u/4u input pair, and its tail is fed from nb through a filter (bias-vref-noise-amplifier-tail.rst), with CF and RF unchanged. The same bench gives 18.0 nV/√Hz at 100 kHz at ff_hot_low and 16.4 at ss_hot (14.1 at tt), and vref is 3.2 mV or less from its final value at the first search count at every corner.
