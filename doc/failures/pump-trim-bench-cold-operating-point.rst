Pump trim bench found no operating point at ss and −40 °C (pump_trim)
=====================================================================

A run of bench pump_trim at ss_cold_low (``signoff sim crossings/pll.toml pump_trim --corner ss_cold_low``, run build/runs/pump_trim_ss_cold_low, schematic) failed at its first ``op`` and again at the operating point of its transient, with every node at NaN, so neither trim row got a value. The same deck at tt_wcs meets both rows (−0.19% and −1.43%). In copies of the deck reduced to the operating point, the cells without the PFD, the PFD with the bias cell alone, and the pumps with up, upb, dn and dnb tied to their idle levels all converged within 4 s. With the PFD driving either pump it failed, and it still failed with 400, 1000 or 3000 Newton iterations, with a 1 or 10 GΩ shunt on every node, with a nodeset on every PFD node, at ss and −20 °C, and at ss and −40 °C with 1.26 V. The PFD's flip-flops have dynamic nodes with no DC path, and with slow cold transistors Newton runs off to NaN once they drive the large pump switches. The ``.ic`` lines of benches/loop/settle.sp for the PFD's first-stage and reset nodes let the transient's operating point converge in 6 s.

Fix
---

The deck now sets the PFD's first-stage, output and reset nodes by ``.ic`` with up and dn low, and runs no separate ``op``. R and the two unit currents are read at the first point of the transient, which is its operating point, from device vectors that the deck saves. On the same cells at tt the old and the new deck gave the same trim rows to five digits (−0.16091% and −1.4218%), and only the offset with no trim moved (0.428 to 0.424 mV), since the PFD now starts idle.

The changed deck meets both rows at every corner it was run at, all on the schematic and with the same cells. The runs were ``signoff sim signoff/pll.toml pump_trim --corner C --samples 0 -j 1`` at tt, ss_hot and ff_cold and ``signoff sim crossings/pll.toml pump_trim --corner ss_cold_low --samples 0 -j 1``. CPU is the user time of the whole command.

.. csv-table::
   :header: "Corner", "trim_up_error_pct", "trim_dn_error_pct", "Unit current up, dn (µA)", "R (Ω)", "CPU (s)"

   tt, −0.304, −1.146, "41.59, 41.49", 2500, 317
   ss_hot, −0.675, −3.074, "48.56, 46.62", 2792, 394
   ff_cold, −0.479, −0.970, "39.45, 40.73", 2241, 371
   ss_cold_low, 0.854, 1.794, "26.61, 26.03", 2722, 316

The deck now saves only the nodes and device vectors that it reads (70 MB resident at tt against 593 MB), and the operating point of the old ``op`` (11 s at tt) is gone. On the same cells at tt the old deck took 417 s and the new one 387 s of user time, run one after the other on the shared machine. The transient is about 98% of the CPU and is unchanged, 900 ns in steps of at most 40 ps with most of the time in the device loads. The second bias cell and the two unit pumps are about 45% of the devices, but they have to be in the circuit whose operating point gives the unit current. A step limit of 80 ps took a fifth off the CPU at tt and moved trim_up by 0.015 and trim_dn by 0.011 percentage points, so it was not taken.
