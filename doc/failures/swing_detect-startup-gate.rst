Bandgap start-up disabled by its own enable (swing_detect)
==========================================================

An operating point of the first cut at tt_bcs (scratch deck, en high, both tank sides at 0.5 V) found the bandgap off, with va at 0.45 mV and pg at 1.01 V, while the other six corners came up running. The start-up pull-up MS3 had its gate on en, so it was off whenever the cell was enabled, and the solver found either state. With no bias the first stage leaves o1 high and ok read 1.2 V with no swing at all. The gate of MS3 is now enb, and ok is also held at 0 while su is high (MN5 and MN6), so a reference that has not started can no longer pass a swing. A scratch copy with the start-up kick MS4 removed keeps the bandgap off at tt (va below 9 mV) and ok below 2 mV, with the swing 30 mV above the threshold. The same operating point then finds the bandgap running at tt_bcs (va at 0.669 V, ok at 0 V), and ``signoff sim crossings/pll.toml swing_detect --corner tt_bcs`` gives a threshold of 0.6484 V and a settled ok 89 ns after en.
