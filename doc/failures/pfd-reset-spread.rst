Reset pulse of the PFD spread past 300 ps at ss_hot (pfd)
=========================================================

With transistor-level flops, the reset path was a NAND of the two Q outputs, two delay inverters and a driver inverter. An aligned-only cut of benches/dev/pfd.sp gave up pulses of 282 ps at tt, 405 ps at ss_hot and 203 ps at ff_cold. The loop held seven gate delays of 25 to 60 ps each, and gate delay grows by 2.0 from ff_cold to ss_hot, so no sizing of that chain fits inside 150 to 300 ps. The Q inverter of each flop was turned into a NOR with the reset, so Q falls one gate after reset, and the two delay inverters were replaced by a 5 kΩ rppd into the gate of the reset inverter. A cap_cmim on that node was left out because it moves ±10% in the same direction as rppd at these corners. benches/dev/pfd.sp now gives a reset delay of 214 ps at tt, 276 ps at ss_hot and 173 ps at ff_cold.
