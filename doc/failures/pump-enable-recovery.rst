Pumps took about a microsecond to wake up after en (pump_prop, pump_int)
=========================================================================

The 2 µs run of ``benches/lock.sp`` at tt that enabled the pumps 3 ns after the first reference edge swung to +1500 ps of phase error, and vp hardly moved during 1.5 ns up pulses while dn pulses of 0.4 ns pulled it down by 0.1 V. A short run of the PFD and both pumps with vp and vi held by sources and div 500 ps late gave a mean pump_prop current of +3.3 µA over two cycles starting 32 ns after en rose, against +45.8 µA with en tied high, and pump_int gave −2.8 µA against +2.65 µA. In that run ibias was still at 0.98 V 10 ns after en rose and at 0.73 V after 40 ns, with nbias near 0.05 V, so the sources were off. With en = 0 the pumps pull ibias to vdd, and the 20 µA reference from the bias block then has to discharge the gates of every PMOS source (tens of pF) before the mirrors come back, which takes about 1 µs. The lock bench now runs with the pumps enabled from the operating point and clears the divider's power-up edges with a single first reference pulse instead. The pumps themselves are not changed yet, so ``signoff/pending`` keeps the slow enable open for the controller's close step.

Two later changes close this. The controller enables the pumps at start-up with the codes at 0, so the trim and the close never wait on the enable, and the selects became transmission gates (see pump-gate-select). ``benches/dev/pump_enable.sp`` at tt then gives 46 ns from en to 90% of the current at code 1 in either pump, and 358 ns (up) and 420 ns (down) at code 24 in pump_prop.
