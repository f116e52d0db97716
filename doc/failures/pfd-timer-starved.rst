Pulse timer for late ran 2.7 ns instead of 1 ns (pfd)
=====================================================

In the first cut the timing resistor (rppd, 28 µm, 14.4 kΩ) sat between vdd and the source of the PMOS that charges the 100 fF ramp capacitor. benches/dev/pfd.sp at tt gave 2.66 ns from ``either`` rising to ``long`` rising against about 1.0 ns expected from 0.69·RC. A transient of the timer alone showed the PMOS source at 0.77 V while charging, so the resistor degenerated the device into a current source of about 30 µA. The resistor was moved to the drain side and the PMOS widened to 4 µm. With the resistor at 19.5 µm (about 10 kΩ), benches/dev/pfd.sp gives 1122 ps from ``either`` to ``long`` at tt, and a threshold cut of the same bench at tt sets late for up and dn pulses of 1.01 ns and not for 0.96 ns.
