vref noise above 20 nV/rtHz
===========================

The first .noise run of the bench (bias, tt) gave 31.7 nV/√Hz at 100 kHz and 17.6 nV/√Hz at 1 MHz on vref. The 40u/4u input pair ran in moderate inversion with gm near 0.24 mS at 15 µA, and by hand the 1 MΩ, 14 pF filter alone leaves about 15 nV/√Hz at 100 kHz. The input pair was made 80u/4u (closer to weak inversion, twice the gate area against flicker), the PMOS loads were given 4 µm length for low gm, and the filter resistor was raised to 2 MΩ. The bench (bias, tt) now gives 17.6 nV/√Hz at 100 kHz and 12.8 nV/√Hz at 1 MHz.
