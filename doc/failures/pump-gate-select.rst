Trim and code gate lines settled slowly through NMOS pass devices (pump_prop, pump_int)
======================================================================================

The first run of benches/pump_trim.sp at tt, with the pumps enabled at code 0 and the PFD running off lock at N = 16, gave a trim_up offset of 13.8 mV against 2·I_unit·R = 211 mV (−93.4%, with the unit current then taken at code 1), still rising by 12.5 mV over its last 100 ns, while trim_dn gave −204 mV. Every PMOS source gate (pgt for the trim units, and pg0 upwards for the code bits of both pumps) was connected to the ibias gate bus by a single 1 µm NMOS pass device and held at vdd by a PMOS pull-up when unused. Selected from vdd, the gate falls to about 0.72 V, where the pass device has only 0.48 V of Vgs and nearly stops. A scratch step of trim_up with the PFD idle showed pgt at 1.02 V 100 ns after the step and vp − vref at 61 mV after 400 ns, and a step of the pump_prop code from 0 to 24 with up held had moved vp by only 32 mV after 900 ns, against 555 mV at its compliance limit. The static benches had not seen it because their codes were set from the operating point. Every select is now a transmission gate, with a 2 µm PMOS pass device driven by a small inverter of the bit. In the same scratch steps the trim offset is then within 1% of its final value 100 ns after the step, and the code step reaches 444 mV after 100 ns and its final value by 400 ns, since the 20 µA reference still has to settle the larger gate bus. benches/pump_trim.sp at tt, with the unit current now taken at code 24 as the loop uses it and each window 300 ns after its step, gives trim_up_error_pct = −0.20 and trim_dn_error_pct = −1.42.
