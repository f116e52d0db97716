Current outputs high from mirror output conductance
===================================================

In an operating-point run at tt with the bench loads, the plain NMOS sinks gave 61.2 µA to vbias_tail and 23.6 µA to each ibias port for a 5.6 µA reference, about 8% and 5% above their ratios. The sinks run at 0.46 to 0.56 V against 0.34 V on the reference diode, and the kit's NMOS at 2 µm length still changes by about 4% per 100 mV of drain voltage. The tail and pump sinks were cascoded from a stacked-diode bias (ncas), which holds their drains near 0.29 V. The bench (bias, tt) then gave 49.8 µA in the tail reference and 19.9 µA in each ibias port.
