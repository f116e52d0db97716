Force gating skewed the integral pump pulses (pump_int)
=======================================================

The first pump_int gated up and dn with a NOR against force, followed by an inverter for the complement. In pump.sp at tt the charge of a 1 ns pulse then differed from the held current by up to 11%, and the pulse mismatch was -1.2, +5.4 and -8.9% at vi of 0.3, 0.6 and 0.9 V. A scratch run with up, upb, dn and dnb wired straight to the switches brought the pulse charge back to within 2% of the held current, so the skew came from the gating: the NOR rises through two series PMOS and falls through one NMOS, and the two halves of each transmission gate then open at different moments. The steering gates are now driven by the pump inputs directly, and force acts only on static switches: a release gate (TREL) between the steering output and vi opens, and two gates (TUF, TDF) tie both source buses to dump. With the release gate widened to 60 µm and 120 µm, so that its drop no longer lifts the up bus during a pulse, pump.sp at tt gives a pulse mismatch of +1.4, -2.2 and -5.5%. What remains at 0.9 V is mostly the held-current mismatch of -3.2%.
