Steering gates starved the proportional sources (pump_prop)
===========================================================

In a scratch DC sweep of pump_prop at tt (vp and vref swept together, code 24), the 8 µm and 16 µm transmission gates left the up bus at 0.93 V and the down bus at 0.30 V for vp of 0.6 V, so only 0.27 V remained across the PMOS sources at 1 mA. With the bulks at the rails both halves of a gate are weak near mid-rail. The gates were widened to 24 µm and 48 µm (6 and 12 fingers). The same sweep then gave 0.76 V and 0.45 V on the buses, and pump.sp at tt gives 1001.9 µA up and 1002.6 µA down with vp held at 0.6 V.
