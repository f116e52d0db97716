Forced vi settled far slower than modelled (pump_int_model)
===========================================================

The force path of the integral pump model first tied vi to its tap with a 3 ns time constant. A transistor run of pump_int with the bias cell at tt (a development deck, vi forced from 0.3 V to vmid) showed vi and vmid moving together, 34% of the way at 100 ns, 80% at 400 ns and 95% at 800 ns, because Ci drags the tap and the ladder's resistance sets the time. The model now uses 250 ns.
