Telescopic cascode in the vref follower left in triode
======================================================

To raise the first-stage gain, NMOS cascodes biased from vhi were placed on the input pair together with 8u/2u PMOS loads. The bench (bias, tt) gave 34 Ω with 200 µA sourced, worse than before, and the operating point showed the output-side cascode with 27 mV across it. The long-channel PMOS loads need about 0.64 V of Vsg, so the first-stage output sat at 0.56 V, below the 0.53 V cascode source plus a saturation voltage. The cascodes were removed and the gain was taken from longer input devices instead (see the output-resistance note).
