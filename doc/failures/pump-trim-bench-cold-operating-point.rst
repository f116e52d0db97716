Pump trim bench found no operating point at ss and −40 °C (pump_trim)
=====================================================================

A run of bench pump_trim at ss_cold_low (``signoff sim crossings/pll.toml pump_trim --corner ss_cold_low``, run build/runs/pump_trim_ss_cold_low, schematic) failed at its first ``op`` and again at the operating point of its transient, with every node at NaN, so neither trim row got a value. The same deck at tt_wcs meets both rows (−0.19% and −1.43%). In copies of the deck reduced to the operating point, the cells without the PFD, the PFD with the bias cell alone, and the pumps with up, upb, dn and dnb tied to their idle levels all converged within 4 s. With the PFD driving either pump it failed, and it still failed with 400, 1000 or 3000 Newton iterations, with a 1 or 10 GΩ shunt on every node, with a nodeset on every PFD node, at ss and −20 °C, and at ss and −40 °C with 1.26 V. The PFD's flip-flops have dynamic nodes with no DC path, and with slow cold transistors Newton runs off to NaN once they drive the large pump switches. The ``.ic`` lines of benches/loop/settle.sp for the PFD's first-stage and reset nodes let the transient's operating point converge in 6 s. No fix has been made yet. The fix to make is those ``.ic`` lines in the deck, with the unit current and R read from the transient instead of a separate ``op``.
