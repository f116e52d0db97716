CPU of the model bench's block decks
====================================

The model bench measures every block at its corner through the decks of ``benches/model`` (and the swing detector's sign-off deck) before it fits the model. In the CI run of commit 29eee8c on two cores these decks took 455, 406 and 536 CPU-seconds at tt, ss_hot and ff_cold, and the bench counts six times in CI (three corners for its rows and three for the fault bank_msb_oversized). Nearly all of a deck's time is ngspice's matrix load, so its cost follows the number of Newton iterations. We cut the pump deck and split the model bench's PFD deck (below). The VCO table run, which is over half of the total, is unchanged, and the aim of 300 s a corner is not met.

PFD deck
--------

The deck runs the whole schedule of phase errors (27 reference cycles in the coarse run, 19 in the fine run), although only the three aligned cycles at its start need steps of 50 ps for the timing. In the model bench it now runs as two transients. The aligned cycles alone (41 ns) run on steps of at most 50 ps for ``pfd_timing``, and the whole schedule runs again on steps of at most 250 ps for ``late_flags``. The fine run skips the aligned transient, since its timing is not read. The loop bench's own fit runs one skew of 1 ns each way and keeps the single run on 50 ps steps (``split`` is 0 there).

A first split took the late run to steps of up to 1 ns. The model bench's fits stayed the same, but in the clean-clone CI of commit d6dd424 the loop bench's fit at ss_hot, which ran the same split deck, stopped with "late is never set up to 1e-09 s of phase error". The late threshold sits near 0.95 ns at ss_hot, so at 1 ns the flag is a short pulse that 1 ns steps did not resolve. That split was taken back. The model bench now uses the 250 ps limit, and the loop bench no longer shares the split.

``measure_pfd`` was run by hand at each corner on the working tree of commit 04e216e, one core each with six runs at once, with the single 50 ps run (before) and with the split (after). The PFD fit is the same to the last digit at every corner:

.. csv-table::
   :header: "Corner", "Reset delay (ps)", "Late threshold (ns)", "Input delay (ps)", "Current (µA)", "CPU before / after (s)"

   "tt", "216.934", "0.80", "251.818", "115.688", "139.2 / 97.4"
   "ss_hot", "282.744", "0.95", "346.741", "92.429", "133.4 / 102.3"
   "ff_cold", "164.957", "0.65", "183.172", "167.071", "139.0 / 104.9"

The 50 ps limit also sets the timing. The PFD current is a mean over time points, so the step pattern sets it (116.0 µA on the 50 ps record at tt against 72.3 µA as a mean over time), and on free steps the reset delay read 211.18 ps against 216.72 ps.

Pump deck
---------

The enable run lasted 12 µs. ``rise_time`` takes the current at the end of the record as the final value, and both pump currents sit at that value to five digits from 2 µs on at every corner (read on the ``enable.dat`` records of the CI run of 29eee8c). The run now ends at 3 µs, and both enable times are unchanged to the last digit at every corner.

Results
-------

Fits were compared value by value between ``fit.json`` files. At tt the run before is ``python3 -m wicktail.model_bench --corner tt --fit-only`` on commit 45b3ca6, pinned to two cores beside the other work on the machine, and the run after is the same command on commit 35975dd. At ss_hot and ff_cold the runs after are the same command on commits 35975dd and a46bdd8, and the fits before are those of the CI run of 29eee8c. Every fitted value is the same to the last digit at every corner, except the swing detector's response time, which commit 45b3ca6 changed outside these decks (92.25 against 92.23 ns at tt). The PFD decks of commit a46bdd8 were also run alone at tt and ss_hot (``measure_pfd`` by hand, one core each) and gave the same PFD fit to the last digit. Beside them the PFD decks of commit 45b3ca6 ran alone at ss_hot and ff_cold in the same way and took 112.8 and 103.8 s (coarse and fine together), against 72.4 s at ss_hot for commit a46bdd8 and 62.9 s at ff_cold in its model bench run.

CPU time in seconds from each run's ``cpu.json``. Its PFD rows are those of the 1 ns split of commit a46bdd8, which was taken back. The split as it stands is in the PFD section above. ngspice's own time of the same deck varied by about 10% between runs on the shared machine, as the VCO table's figures show.

.. csv-table::
   :header: "Deck", "tt before / after", "ss_hot CI / after", "ff_cold CI / after"

   "PFD coarse", "59.7 / 40.0", "67.8 / 47.4", "74.9 / 41.3"
   "PFD fine", "44.9 / 22.5", "51.0 / 19.3", "47.8 / 21.6"
   "pump", "12.4 / 6.8", "10.8 / 7.6", "10.6 / 8.1"
   "VCO table (unchanged)", "287.6 / 255.6", "209.6 / 228.4", "325.4 / 297.0"
   "divider (unchanged)", "25.7 / 22.1", "23.3 / 26.4", "27.2 / 23.8"
   "swing detector (not changed here)", "39.7 / 40.0", "34.8 / 42.8", "39.5 / 42.2"
   "bias, trim, vi window (unchanged)", "9.3 / 8.4", "9.2 / 8.9", "10.4 / 9.0"
   "cpu_blocks_s", "479.3 / 395.5", "406.4 / 380.8", "536.0 / 443.1"

``/usr/bin/time -v`` gave 480.6 and 396.9 CPU-seconds (user and system) for the whole command at tt before and after.

The loop bench's fit of its locking band, which runs the same PFD and pump decks, was run as ``python3 -m wicktail.loop_bench --corner tt --run build/h_loopfit --stages fit`` on commit 45b3ca6 (two cores), on the tree of commit 35975dd (two cores) and on commit a46bdd8 (one core, into ``build/h_loopfit2``). Its ``fit.json`` is the same to the last digit in all three. Its prepare_cpu_s read 208, 216 and 173 s, with the pump at 13.6, 7.2 and 6.7 s and the PFD at 21.5, 24.1 and 15.2 s. Its PFD run holds one skew each way, so the aligned transient and the second operating point cost about what the free steps save there, and the cycle that a46bdd8 takes off its late run is an eighth of that run.

Tried and not adopted
---------------------

- Free steps for the whole PFD run, with a limit of 250 ps or 1 ns. This moved the reset delay by 5.5 ps and the current (a mean over time points) from 116 µA to 336 and 466 µA.
- A limit of 250 ps, 500 ps or 2 ns on the late run instead of 1 ns took 14.3k, 13.0k and 12.3k iterations against 12.4k.
- ``trtol=20`` on the late run took 26% fewer iterations and gave the same coarse flags at tt, but the late pulses overshot to 1.28 V. How far the fine skews next to the threshold sit from a change of flag is not known, so the tolerance was kept.
- ``itl4=30`` on the late run gave exactly the same iterations, since its rejected points come from the truncation error and not from Newton failures.
- ``gminsteps=0`` in the pump deck cut its operating point from 712 to 514 iterations, but the operating point moved slightly and the enable time of pump_prop moved from 253.75 to 253.86 ns.
- ``trtol=20`` in the VCO table run (the model bench's deck of ``signoff sim`` at tt on commit 04e216e, by hand). It took 245 against 283 CPU-seconds, with 10688 against 12451 Newton iterations in its delay section, but the table moved by up to 0.91 MHz at the vi points and 1.28 MHz at the vp points, Kvp by up to 1.5% and the least overlap from 35.00 to 34.64 MHz. That is more than the 0.3 MHz that a cut may move the table (below).
- A delay section of 15 to 17 ns instead of 20 ns in the VCO run, read on the 20 ns records of the CI run of 29eee8c. The LO buffer delay stays within 0.5 ps, but its current (a mean over time points) moves by up to 6% (2.99 against 2.81 mA at 17 ns at ff_cold).

Not changed
-----------

The VCO table run at tt took 253273 iterations over 68287 accepted and 5946 rejected time points in its staircase (264.8 s) and 11936 iterations in its 20 ns delay section (22.4 s). The median step is 6.7 ps and 55% of the steps are below 7.9 ps, so the truncation error sets the step over most of the run and not the 8 ps limit. By an estimate not checked by a run, trap's frequency error at these steps is about (ωh)²/12, or 0.085% (about 2 MHz), so a change of the step pattern would move the table by more than the 0.3 MHz that a cut may move it. The plateaus cannot be shortened either (see the VCO tuning table note).

The divider deck took 12291 iterations over 3308 time points at tt. Its last three output edges fall at 11.0, 23.5 and 36.0 ns of a 38.5 ns run, so it holds almost no idle time, and it was not changed. The bias, trim and vi window decks take 2 to 5 s each and were not changed.
