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

Time steps stay trap at 8 ps, and the taps are read at the operating point as before. The run holds 54 plateaus over 441 ns against 208 plateaus over about 1.9 µs in the two runs of the full staircase.

The divider's delay section (band 0 at its middle point, started again with the divider on clk_div) runs 20 ns, where it ran 40 ns before. Both staircases and the loop bench's band run share it. Its buffer delay settles to within 1 ps by 15 ns at every corner. Read at 20 ns and at 40 ns on the 40 ns records of the model bench, the delay is 151.07 against 151.01 ps at tt, 195.20 against 194.31 ps at ss_hot and 116.67 against 116.56 ps at ff_cold. The buffer current reads 2.19 against 2.14 mA, 2.11 against 2.10 mA and 2.80 against 2.84 mA. That current is a mean over the time points of a 2 ns window, not over time, and the time step changes along the cycle, so it moves by about 2% from one window to the next. Over time the same windows give 2.46 to 2.50 mA at tt, which the power table of the datasheet does not yet use.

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

The other VCO keys move as well, because the short run starts once, in band 0, where the full staircase started twice, in band 0 and in band 15. The start-up is now band 0's alone, 3.83 ns against 6.18 ns at tt, 5.96 against 10.59 ns at ss_hot and 2.96 against 4.65 ns at ff_cold, since band 15 starts slowest. The LO buffer's delay comes from band 0's delay section alone, 151.1 ps against the mean of 161.6 ps over bands 0 and 15 at tt (195.2 against 209.8 ps at ss_hot, 116.7 against 123.7 ps at ff_cold). A delay section in band 15 as well would restore both for about 20 ns more of simulation, which was not run. The least swing at ss_hot, read at band 15's middle point in both, is 0.576 V against 0.567 V, and the swing and the VCO current otherwise agree within 1%.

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

Block decks
-----------

The other block decks of the model bench were cut without moving the fit that the rows read.

- The PFD deck finds its operating point by source stepping at once (``gminsteps=0``). Gmin stepping failed on it at every corner and took 7 of the 10 s of each operating point at tt, and source stepping reaches the same point to every printed digit.
- The coarse PFD run ends at 1.5 ns of skew instead of 2 ns, since the late threshold lies between 0.65 and 0.95 ns at every corner. It holds 27 reference cycles instead of 35, the same first 27, so the fine run and the threshold do not change.
- The swing detector was fitted from a shorter copy of its sign-off deck in commit 94236ed, with the same bisection and one response run of 280 ns instead of 400 ns. The copy saved 7 to 17 CPU-seconds a corner, and it has been dropped again, since it repeated 148 lines of the sign-off deck and needed a test to keep the two in step. The model bench runs the sign-off deck itself, whose bisection now sets its amplitude with alter and whose response runs take steps of up to 24 ps.
- The divider deck runs at 25 time steps a clock cycle instead of 50 (the loop bench keeps 50), and its current is now a mean over time. The mean over time points read 3.5% low at ss_hot and 3.8% high at ff_cold against the mean over time on the same 50-step records.
- The delay section of the VCO run is 20 ns instead of 40 ns (above).

The runs before are the decks of commit efaf111, run by hand with the model bench's own functions at each corner, and the runs after are ``signoff sim signoff/pll.toml model --corner C`` on commit 94236ed (schematic with the bank extracted, pinned to one core each on the shared machine). The LO buffer's figures before are read on the 40 ns records named above. The staircase transient of the VCO run is unchanged, and its table gives the comparison with the full staircase above at every corner to the digits shown. The PFD and swing detector fits are the same to the last digit.

.. csv-table::
   :header: "Fit", "tt before / after", "ss_hot before / after", "ff_cold before / after"

   "PFD reset delay, late threshold", "216.72 ps, 0.80 ns / same", "282.59 ps, 0.95 ns / same", "164.97 ps, 0.65 ns / same"
   "PFD delay, current", "252.12 ps, 116.0 µA / same", "347.27 ps, 93.0 µA / same", "183.41 ps, 169.9 µA / same"
   "swing threshold, response time", "0.6515 V, 92.25 ns / same", "0.6394 V, 131.42 ns / same", "0.6633 V, 63.18 ns / same"
   "divider delay", "125.48 / 125.91 ps", "174.80 / 175.65 ps", "94.05 / 93.01 ps"
   "divider current", "250.1 / 250.5 µA", "228.2 / 236.3 µA", "279.0 / 269.6 µA"
   "LO buffer delay", "151.01 / 151.07 ps", "194.31 / 195.20 ps", "116.56 / 116.67 ps"
   "LO buffer current", "2.14 / 2.19 mA", "2.10 / 2.11 mA", "2.84 / 2.81 mA"

Every row of the model bench reads the same as in the CI run of commit 5071855 at each corner, except lock_time at tt (64.994 against 64.98 µs) and jitter at tt (0.4145 against 0.4144 ps). vco_phase_noise reads −113.36, −114.93 and −113.91 dBc/Hz, which the datasheet gives as −113.4, −114.9 and −113.9.

CPU time of the block decks in seconds, from each run's ``cpu.json``. The CI column is the two-core CI run of commit 5071855. The hand runs before were made beside other work on the same machine, as were the runs after, so each part varies by about a quarter between runs.

.. csv-table::
   :header: "Part", "tt CI / hand / after", "ss_hot CI / hand / after", "ff_cold CI / hand / after"

   "VCO table", "246 / — / 225.9", "206 / — / 210.2", "309 / — / 251.9"
   "PFD, coarse and fine", "107 / 132.7 / 98.8", "111 / 122.6 / 98.2", "170 / 133.6 / 98.6"
   "swing detector", "44 / 56.2 / 38.5", "46 / 46.0 / 39.2", "50 / 50.2 / 36.3"
   "divider", "30 / 38.1 / 25.2", "31 / 29.9 / 22.1", "41 / 44.8 / 19.8"
   "pumps, trim, bias, vi window", "15 / — / 19.5", "20 / — / 17.7", "22 / — / 16.1"
   "cpu_blocks_s", "442 / — / 407.8", "414 / — / 387.4", "592 / — / 422.8"

The whole ``signoff sim`` took 11.7, 10.2 and 12.5 CPU-minutes at tt, ss_hot and ff_cold (``/usr/bin/time -v``), with cpu_noise_s of 258.4, 187.1 and 286.7 s and cpu_harness_s of 27.5, 29.5 and 33.2 s. The aim of about 270 s for the block decks is not met. The VCO table run alone takes 210 to 252 s, and the plateaus cannot be shortened without moving the table. In runs of the VCO deck alone by hand at each corner, plateaus of 6 ns (10 ns after a large step) and a first plateau of 30 ns cut its simulated time from 481 to 392 ns, but moved Kvp from the full staircase by up to 3.9% at tt and 5.4% at ss_hot against 2.5% and 3.4% (4.0% against 4.1% at ff_cold), so they were not adopted. A first plateau of 30 ns alone moved the table by up to 0.3 MHz at ff_cold (1.63 MHz on f_vi against 1.40) for 2% of the run, and it was not adopted either. The likely cause, not checked by a run, is that vgate still recovers from the start-up at every plateau (vgate_startup_state in ``signoff/pending``), so every plateau moves with the start.
