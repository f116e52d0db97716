Tail filter resistor carried leakage into the VCO tail gate (bias)
==================================================================

With the first tail filter (RT 500 kΩ, CT about 15 pF) in a scratch copy of the bias netlist, ``benches/dev/bias.sp`` at ff_hot_low put 6.0 mV across RT, and the tail current fell by 2.6% when tail_bypass fell, against the 1% that the architecture allows. The enable pull-up ME3 still sat on vbias_tail, and its off-state leakage at 125 °C ran through RT together with the gate current of the 300u/0.5u tail device (3.2 nA for that device alone at ff and 125 °C). ME3 was moved to the diode side (tail_ref), which took the drop to 1.86 mV. The tail gate's own leakage stays, so RT was cut to 350 kΩ and CT raised to 20 pF to keep the corner near 20 kHz. The bypass switches have the NMOS wider than the PMOS, because the NMOS junction leakage pulls vbias_tail the other way. The bench now gives −0.72% at ff_hot_low and 3.6 nV/√Hz on the tail gate at 1 MHz.
