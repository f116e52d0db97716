VCO tuning table
================

The model's oscillator is a table of frequency against vi (at vp = vref) and against vp (at vi = vmid), seven points each, in each of the sixteen bands. The tank runs at

   f = 1 / (2π·√(L·(C0 + Cband + Cp(vp) + Ci(vi))))

so 1/f² is a band's constant plus the two varactor curves. We measure the curves in full in bands 0 and 15 only, and the two ends of the vi range (vlo and vhi, vp = vref) in every band. ``wicktail/vco_table.py`` then fits each of the other fourteen bands as

   1/f² = A + s·(Ci(vi) + Cp(vp))

where A is the band's constant and s the scale of its varactor share. Both follow from the band's two measured points. The curves of a band are taken between those of bands 0 and 15, interpolated linearly in 1/f² at the middle of the vi range and normalised to a unit step from vlo to vhi. The fit reproduces the two measured points of each band exactly, so band_low, band_high and band_overlap still come from measured frequencies at the vi ends of every band. Bands 0 and 15 keep their own measured rows. The fit file keeps its keys and shapes. The gains and the trim chord are read from the table as before, and swing, current, start-up and the LO buffer's delay from the run itself, now in fewer bands (below).

A single curve band is not enough. Curves carried from band 0 or band 7 alone to the other bands from 0 to 7 of the full staircase at tt moved Kvp by up to 9.7% and the table by up to 1.7 MHz, because the varactor share of 1/f² changes with the band by more than one scale factor covers. With the curves of both end bands interpolated, the full staircase's own vi ends and end bands reproduce its whole table to within 0.93 MHz at every corner, and its Kvp and Kvi to within 3.9% and 3.2% (ff_cold). Most of that is the full staircase's own scatter from band to band. Its Kvp at ff_cold reads 181.4 MHz/V in band 1 and 189.0 MHz/V in band 2, where the tank's equation gives a smooth curve.

Short staircase
---------------

The model bench runs one staircase (``TABLE_RUNS`` in ``wicktail/model_bench.py``, steps from ``fit.table_steps``). Bands 0 to 7 come first and bands 8 to 15 follow, so the top bank bit changes once and turns on there. Within each half the band code follows a Gray code, so one lower bit changes at each band step. Each half is climbed at vlo, vi turns to vhi once, and the half is walked back, with the whole band (0 or 15) at its end of the walk. A bank switch that turns off leaves its capacitor nodes to settle through its 31 kΩ bias resistor, which takes tens of ns on the top bit. In a first short run, which climbed all sixteen bands at vlo and came back at vhi, the top bit turned off halfway and the next seven bands read up to 1.4 MHz low.

.. csv-table::
   :header: "Plateau", "Length", "Read over, tail extrapolated"

   "first, with the start-up", "40 ns", "three 2 ns windows"
   "after a band change (vi and vp held)", "7 ns", "three 1.75 ns windows"
   "after a step of 0.15 V or less", "7 ns", "three 1.75 ns windows"
   "after a larger step, or a band change of several bits (once, band 0 to 11)", "12 ns", "three 2 ns windows"

Time steps stay trap at 8 ps. The divider's delay section (40 ns, band 0 at its middle point) and the taps at the operating point are unchanged. The run holds 54 plateaus over 441 ns against 208 plateaus over about 1.9 µs in the two runs of the full staircase.

The loop bench fits only the band in which the loop locks. Four bands at vmid (0, 5, 10 and 15) pick it, as before, and that band is then measured at all thirteen points on the short plateaus above, so it keeps its own curves. The equation gives nothing here, since the curves must be measured once whichever band they come from, and curves carried from another band were too far off (above). The scan no longer runs a delay section, since the band's own run carries it.

The full staircase stays as ``make staircase``, which runs ``python3 -m wicktail.model_bench --corner C --run build/staircase/C --staircase full --fit-only --jobs 1`` at tt, ss_hot and ff_cold. ``python3 -m wicktail.vco_table FULL/fit.json SHORT/fit.json`` prints the comparison below for a model bench's fit or a loop bench's fit of one band.

Comparison with the full staircase
----------------------------------

Both tables come from the schematic with the bank as its joined extraction, as ``signoff/pll.toml`` simulates it. The full staircase ran by hand as ``make staircase`` runs it (``python3 -m wicktail.model_bench --corner C --run build/staircase/C --staircase full --fit-only --jobs 1``) on commit 7226006. Its deck, schedule and readings are unchanged since, and the code of commit 6d82ff2 reads the same tables from those records to the last digit. The short table at tt comes from ``signoff sim signoff/pll.toml model --corner tt`` on commit 6d82ff2. At ss_hot and ff_cold it comes from the VCO run of the model bench alone on the same commit, run by hand with ``model_bench.vco_jobs`` and ``measure_vco`` and the trim offsets of the same corner's pump trim deck, and ``signoff sim`` at those corners later gave the same tables to the last digit. The loop bench's tables come from its ``narrow_fit`` alone, run by hand on commit d7ce7d6, and nothing they run has changed since. Frequencies are in MHz and GHz, and each relative figure is the largest over the bands compared.

.. csv-table::
   :header: "Corner", "Fit", "f_vi (MHz)", "f_vp (MHz)", "band_low full / short (GHz)", "band_high full / short (GHz)", "band_overlap full / short (MHz)", "Kvp", "Kvi", "Kvp chord", "Kvi chord", "trim chord"

   tt, model, 0.78, 1.04, "2.2369 / 2.2369", "2.6275 / 2.6273", "35.1 / 35.0", 2.5, 1.9, 1.5, 1.3, 1.5
   tt, "loop (band 8)", 0.87, 0.81, , , , 0.2, 1.3, 0.7, 0.1, 0.7
   ss_hot, model, 0.84, 0.91, "2.1608 / 2.1611", "2.5506 / 2.5501", "27.4 / 27.3", 3.4, 2.4, 1.2, 1.2, 1.3
   ss_hot, "loop (band 5)", 0.90, 0.89, , , , 0.1, 1.1, 0.3, 0.1, 0.4
   ff_cold, model, 1.40, 1.86, "2.3194 / 2.3197", "2.7086 / 2.7084", "42.3 / 42.4", 4.1, 2.9, 1.3, 1.2, 1.7
   ff_cold, "loop (band 12)", 0.78, 0.43, , , , 0.2, 0.3, 0.3, 0.1, 0.2

At tt the short table misses the aim of 1 MHz by 0.04 MHz on f_vp and meets 3%. At ss_hot it meets 1 MHz but moves Kvp by 3.4%, and at ff_cold it misses both, with 1.40 MHz on f_vi, 1.86 MHz on f_vp and 4.1% on Kvp. The misses sit in the interpolated bands, at vp 0.1 V above vmid in band 8 at tt and in bands 8 to 14 at ff_cold. At ff_cold bands 8 to 14 all read Kvp 2% to 4% above the full staircase, and the points 0.1 V above vmid on vp up to 1.7 MHz high. The full staircase's Kvp falls by 5% from band 7 to band 8, where the top bit turns on, against 1% to 2% at the other band steps, and a straight interpolation between bands 0 and 15 does not follow that step. Curves measured in bands 7 and 8 as well, each half then interpolated on its own, brought the full staircase's own points to 3.1% on Kvp and 1.0 MHz at ff_cold, no better than the aim, at about 24 more plateaus. The chords, the trim chord and the three band rows move by 1.7% and 0.5 MHz or less at every corner. The loop bench's table of its locking band, measured whole on the short plateaus, meets the aim at every corner.

The other VCO keys move as well, because the short run starts once, in band 0, where the full staircase started twice, in band 0 and in band 15. The start-up is now band 0's alone, 3.83 ns against 6.18 ns at tt, 5.96 against 10.59 ns at ss_hot and 2.96 against 4.65 ns at ff_cold, since band 15 starts slowest. The LO buffer's delay comes from band 0's delay section alone, 151.0 ps against the mean of 161.6 ps over bands 0 and 15 at tt (194.3 against 209.8 ps at ss_hot, 116.6 against 123.7 ps at ff_cold). A delay section in band 15 as well would restore both for about 40 ns more of simulation, which was not run. The least swing at ss_hot, read at band 15's middle point in both, is 0.576 V against 0.567 V, and the swing and the VCO current otherwise agree within 1%.

CPU time
--------

The figures are ngspice's own user and system time from each run's ``cpu.json``, on the shared eight-core machine, where the time a ns of the same deck varied by about a quarter between runs.

.. csv-table::
   :header: "Corner", "Full staircase, two runs", "Short table, one run", "Loop bench, scan and band"

   tt, 999.5 s, 209.5 s, 160.9 s
   ss_hot, 825.1 s, 178.0 s, 102.4 s
   ff_cold, 1164.6 s, 242.3 s, 123.0 s

The old loop bench's two VCO runs took 150.6 s at tt (``narrow_fit`` of commit 757d4da by hand, band 8), against 160.9 s for the new ones under more load. Their simulated time fell from about 300 ns (116 ns of scan with its delay section and 184 ns of the band) to 251 ns (77 and 174 ns).

The whole model bench (``signoff sim signoff/pll.toml model --corner C`` on commit 6d82ff2, schematic with the bank extracted) met every row that it met before at each corner. filter_benefit at ss_hot stays at 2.21 dB against its stretch of 3 dB, as ``signoff/pending`` lists it. The CPU figures are the bench's own, and the total is user and system time of the whole ``signoff sim`` (``/usr/bin/time -v``).

.. csv-table::
   :header: "Corner", "cpu_vco_s", "cpu_blocks_s", "cpu_harness_s", "cpu_noise_s", "Total"

   tt, 209.5, 439.4, 22.9, 353.1, 13.7 min
   ss_hot, 183.2, 429.1, 25.4, 320.5, 13.0 min
   ff_cold, 248.3, 493.3, 26.4, 400.1, 15.4 min

With the full staircase the block decks took 1252.0, 1081.5 and 1450.3 s at tt, ss_hot and ff_cold (``cpu_blocks_s`` of the runs of ``make staircase`` above, one ngspice run at a time).
