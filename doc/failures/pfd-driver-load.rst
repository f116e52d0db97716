PFD output drivers too weak for the pump switches (pfd)
========================================================

The PFD drove up and dn through two inverters with a 1u/2u output stage, and upb and dnb through one inverter and an always-on pass gate, sized for 20 fF. The pumps load up and upb with 56 µm of PMOS switch gate and dn and dnb with 28 µm of NMOS gate. In a short run of the PFD and both pumps at tt (ref and div aligned, vp and vi held by sources), upb fell only to 0.54 V and up rose only to 1.03 V during the reset pulse, while dn reached 1.21 V, so the up output switches hardly conducted and pump_int took 12.0 fC of net down charge each cycle. The fault was first seen in benches/dev/loop_mixed.sp as a phase error that stayed at +100 to +170 ps. The drivers are now tapered inverter chains, two stages for up and dn (16u/8u and 8u/4u outputs) and three for upb and dnb, sized so that upb falls and dn rises together. benches/dev/pump_offset.sp at tt then gives a static phase error of +0.7 ps and a pump_int mean current of −0.006 µA with ref and div aligned, and benches/dev/pfd.sp at tt, now loaded by the switch devices, gives a reset delay of 197 ps.

The first stages of the up and dn drivers were later widened to a fanout of four (``pfd-charge-gain.rst``), because they did not finish their swing inside a pulse of about 300 ps and the output pulses grew faster than the flop pulses. The timing of upb against dn at tt was not measured again after that change.
