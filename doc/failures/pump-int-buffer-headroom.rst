Dump buffer of pump_int lost vi near vhi (pump_int)
===================================================

In a scratch DC sweep of pump_int at tt with one switch held, dump reached only 0.80 V for vi at 0.9 V with up held and rose to 0.96 V with dn held. The first-stage load (2 µm by 1 µm PMOS) held its diode node at 0.58 V while the tail of the NMOS input pair sat at 0.57 V, so the pair had no drain voltage left at high vi, and the 16 µm output device could not source twice the code current. The load was widened to 8 µm by 0.5 µm (diode node 0.76 V) and the output device to 40 µm. The same sweep then held dump at 0.880 V with up held and 0.897 V with dn held.
