Down current of pump_int followed vi (pump_int)
===============================================

In the first pump.sp run at tt the plain NMOS down sources (1 µm long) gave 86.9, 94.7 and 106.8 µA at vi of 0.3, 0.6 and 0.9 V, against 108.3, 105.2 and 100.8 µA up, a held-switch mismatch of 22.0, 10.5 and -5.8%. The kit's NMOS changes its current by several percent per 100 mV of drain voltage, and a scratch sweep at tt still showed 12.4 to 14.2 µA over the same range at 4 µm length. The down sources now sit under one cascode (MCAS) biased from a narrow diode (vcas), and the reference has a matching cascode (MNDC) with its lower device gated from the cascode drain, so both hold about 0.19 V. pump.sp at tt then gives 98.8, 100.2 and 100.9 µA down and a mismatch of +2.6, -0.3 and -3.2%.
