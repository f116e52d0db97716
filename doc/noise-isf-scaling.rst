VCO impulse sensitivity across bands
====================================

The noise budget (``wicktail/noise.py``) reads the VCO's impulse sensitivity h(φ) in rad/C from 20 charge kicks on outp and 20 on the tail node, each read against a kick-free run of the same deck (``benches/noise/isf.sp``). The model bench runs the budget at N = 30 and at N = 31, which lock in bands about four steps apart, and each N has its own pair of ISF runs. We looked at whether the second pair can be replaced by scaling the first, since the ISF runs are most of the budget's CPU time.

Tank scaling
------------

A kick of charge Δq on a tank of peak charge q_max = C·V moves the phase by Γ(φ)·Δq/q_max, so h(φ) = Γ(φ)/q_max. The tank capacitance is C = 1/(ω²L) with the 3 nH coil, so h scales as ω²L/V between bands if the normalised shape Γ stays the same. The tail current is the same in every band and the coil's series loss sets most of the tank's loss, so the parallel resistance and with it the swing grow as ω², and q_max should be nearly the same in every band.

The fitted table bears this out. The staircase of the model bench at tt gives the swing of every band at its middle point (the run of the table below), and V/(ω²L) stays within 1.040 to 1.080 pC over the sixteen bands, with the even and odd bands alternating by about 1%:

.. list-table::
   :header-rows: 1

   * - Band
     - Frequency at vmid (GHz)
     - Swing (V)
     - q_max (pC)
   * - 0
     - 2.5886
     - 0.840
     - 1.058
   * - 4
     - 2.4889
     - 0.781
     - 1.065
   * - 8
     - 2.3967
     - 0.735
     - 1.080
   * - 12
     - 2.3155
     - 0.680
     - 1.072
   * - 15
     - 2.2609
     - 0.629
     - 1.040

``isf_scaling`` in ``wicktail/noise.py`` carries the measured band's frequency to the other band by the ratio of their rows in the fitted table (``f_vi_hz`` at vmid) and its swing by the ratio of the coil's parallel resistance, and scales h by the ratio of q_max. ``scale_vco`` applies it to both nodes and keeps the bias points and device noise of the measured cycle.

Check against a direct run
--------------------------

At tt the budget at N = 30 runs band 8 and the one at N = 31 band 4. We compared the runs of band 4 with band 8 scaled to it.

.. list-table::
   :header-rows: 1

   * - Band 4, tt
     - Direct
     - Scaled from band 8
   * - Frequency (GHz)
     - 2.4938
     - 2.4949
   * - Swing (V)
     - 0.786
     - 0.797
   * - h of the tank, first harmonic (10⁹ rad/C)
     - 481
     - 472
   * - h of the tank, mean over the cycle (10⁹ rad/C)
     - −86
     - −55
   * - h of the tail, mean over the cycle (10⁹ rad/C)
     - −127
     - −81
   * - VCO phase noise at 1 MHz (dBc/Hz)
     - −113.55
     - −114.92
   * - Jitter at N = 31 (ps)
     - 0.413
     - 0.401

The frequency, the swing and the first harmonic follow the tank within 2%. The mean of h over the cycle does not: it is 1.6 times larger in band 4 at both nodes. A repeat of band 8 with every kick moved by a quarter of the kick spacing moved the means by 7 and 2 (10⁹ rad/C), so the difference between the bands is not scatter of the kicks. The mean of h is what turns the flicker noise of the pair and the tail into phase noise. It follows the asymmetry of the waveform and not the tank's charge, and we take the bank's switched units to be what changes it from band to band, which no run has checked. Taking the direct ISF of band 4 with the device noise of band 8 gives −112.90 dBc/Hz, and the ISF of band 8 with the means of band 4 gives −112.45 dBc/Hz, so the device noise carries over between the bands and the error is in the mean of h alone.

Scaled, the VCO at N = 31 came out 1.4 dB better than its direct run, on the row that judges the worse of the two N, and the jitter at N = 31 3% lower. The runs of the shorter record below give the same, −114.72 against −113.37 dBc/Hz and 0.403 against 0.415 ps.

At ss_hot, with the fit of tt and the shorter record, the runs ended in band 4 at N = 30 and band 1 at N = 31. Band 4 scaled to band 1 (a factor of 1.0005) put the frequency 0.15% and the swing 0.7% under the direct run of band 1, and the means of h again differed, −20 against −29 at the tank and −36 against −61 at the tail (10⁹ rad/C). The scaled VCO at N = 31 came out at −115.16 against −114.74 dBc/Hz and the jitter at 0.439 against 0.441 ps.

The budget therefore keeps its own ISF runs at both N. The scaling stays in the code as a check by hand (``python3 -m wicktail.noise ... --vco RUN/vco.json``), which the unit tests hold to its tank equations.

Shorter ISF record
------------------

Every ISF run is now shorter:

- The first kick follows the start-up at 14 ns instead of 20 ns. The swing at 14 ns is within 0.7% of its level at 30 ns.
- Kicks are 3 cycles apart instead of 4, and each step is read at the last crossing of its stretch instead of the mean of the last two.
- The first kick of each node and its doubled repeat take stretches like every other kick, instead of 10 cycles.
- 20 fF on clk_div stands in for the divider, which loads the buffer and not the tank.

The record falls from 105 to 70 ns and an ISF run from about 58 to about 33 s of CPU. The number of kicks was kept at 20 a node. With 16 a node the VCO at N = 31 moved from −113.55 to −114.24 dBc/Hz and the filter gain from 4.81 to 4.53 dB, because the fit's higher harmonics are then less certain, and with 12 a node the filter gain fell to 3.93 dB. At tt, of the cuts that were kept, the shorter stretch is the one that moves a figure: with every other cut in place the filter gain was 4.785 dB with stretches of 4 cycles and is 4.591 dB with 3. The tank linearity (the doubled kick against the single one) is read from one crossing and scatters more (0.42 at N = 31). It is printed and not judged.

.. list-table::
   :header-rows: 1

   * - tt
     - Before
     - After
   * - jitter_ps, worse of N = 30 and 31
     - 0.4130 (N = 31)
     - 0.4146 (N = 31)
   * - vco_pn_1mhz_dbc, worse of N = 30 and 31
     - −113.55 (N = 31)
     - −113.37 (N = 31)
   * - VCO at 1 MHz, N = 30, filter in / out (dBc/Hz)
     - −114.98 / −110.16
     - −114.78 / −110.19
   * - filter_gain_db
     - 4.814
     - 4.591
   * - CPU of the noise runs (s)
     - 466.1
     - 229.4

The CPU is that of the budget's own ngspice processes, on the shared machine with other simulations running. The six ISF runs take 201 s of the 229 s, the two runs of the loop sources 23 s, and the device noise and edge runs the rest.

At ss_hot the budget ran with the fit of tt, so the band was moved once at each N after a first kick-free run, before and after the change alike, and that extra run adds its full length.

.. list-table::
   :header-rows: 1

   * - ss_hot, fit of tt
     - Before
     - After
   * - jitter_ps, worse of N = 30 and 31
     - 0.4404 (N = 31)
     - 0.4414 (N = 31)
   * - vco_pn_1mhz_dbc, worse of N = 30 and 31
     - −114.93 (N = 31)
     - −114.74 (N = 31)
   * - VCO at 1 MHz, N = 30, filter in / out (dBc/Hz)
     - −115.33 / −113.59
     - −115.22 / −113.53
   * - filter_gain_db
     - 1.747
     - 1.686
   * - CPU of the budget, both N (s)
     - 432.5
     - 229.9

At ff_cold, also with the fit of tt and one band move at each N, the VCO at N = 31 moved by 0.76 dB and the filter gain by 0.48 dB. Runs of N = 31 at ff_cold with one cut undone at a time put 0.19 dB of that on the divider's capacitor (−114.20 dBc/Hz with the divider) and none on the start (−114.01 dBc/Hz with the first kick at 20 ns), and the stretch of 4 cycles gave −113.77 dBc/Hz. The rest follows where the kicks land in the cycle once the linearity stretches are shortened, and we take it as the scatter of the method at this corner, which the repeat at tt with the kicks moved did not show.

.. list-table::
   :header-rows: 1

   * - ff_cold, fit of tt
     - Before
     - After
   * - jitter_ps, worse of N = 30 and 31
     - 0.3507 (N = 31)
     - 0.3576 (N = 31)
   * - vco_pn_1mhz_dbc, worse of N = 30 and 31
     - −114.66 (N = 30)
     - −114.01 (N = 31)
   * - VCO at 1 MHz, N = 30, filter in / out (dBc/Hz)
     - −114.66 / −110.00
     - −114.62 / −109.47
   * - VCO at 1 MHz, N = 31 (dBc/Hz)
     - −114.77
     - −114.01
   * - filter_gain_db
     - 4.659
     - 5.143
   * - CPU of the budget, both N (s)
     - 525.1
     - 297.6

Start kick and tank stretches
-----------------------------

The ISF record was cut again, from 70 to 53 ns for the kick-free run and 52 ns for the kicked run:

- A differential current pulse of 0.68 pC from outn into outp (``istart`` in ``benches/noise/isf.sp``, 45 mA for 15 ps at 0.1 ns) starts the tank at about two thirds of its peak charge, so the first kick follows at 6 ns instead of 14 ns. Without the pulse the start kick through the 2 fF capacitor takes 9 ns to build the swing. In a 30 ns kick-free run at tt with the pulse, the swing at 6 ns was within 1% of its level at 30 ns, and the tail node within 2 mV of where it was at 14 ns without the pulse. The start capacitor stays in the deck as a load.
- Tank kicks are 2 cycles apart and tail kicks stay 3 cycles apart. With the filter in, a tank step is complete at the first crossing after its kick (at tt the second crossing differed from the first by 40 fs at most and mostly by under 20 fs, on steps of up to 650 fs), while a tail step still grows by 40 to 100 fs a cycle over the second and third crossings. The spacing check in ``phase_shifts`` now allows a stretch of one crossing more than the crossings read, and it never reads the crossing right after a kick.
- The kicked run stops 5 cycles after its last kick instead of at the end of the kick-free run. It was later cut to 3 cycles, which reads the same crossings (Noise budget CPU, Changes).

The doubled kicks, the 20 kicks a node and the 8 ps time step are unchanged. Each of the following cuts was tried at tt and dropped, because it moved a figure. The first two were run with the first kick at 8.5 ns, the third with every change that was kept:

.. list-table::
   :header-rows: 1

   * - Cut, tt
     - Figure before
     - Figure with the cut
   * - No doubled kicks, stretches of 3 cycles
     - filter gain 4.584 dB
     - 5.846 dB
   * - Tail kicks 2 cycles apart as well
     - VCO at N = 31, −113.36 dBc/Hz
     - −113.88 dBc/Hz
   * - 16 tail kicks
     - VCO at N = 31, −113.36 dBc/Hz
     - −114.14 dBc/Hz

The filter gain follows the VCO without its filter, whose tail kicks leave a slow drift of 50 to 100 fs a cycle in the phase, which changes sign over about a hundred cycles. Any change of the kick schedule moves where those swings fall among the tank kicks that follow, so that VCO's tank ISF changed (the second harmonic from 133 to 46 (10⁹ rad/C) without the doubled kicks) while the VCO with its filter moved by 0.15 dB. The start kick alone (first kick at 8.5 ns, N = 30), with the old stretches and the doubled kicks, moved no figure by more than 0.05 dB. Saving only the probes that the budget reads (``save`` before ``tran``) changed the CPU of a 30 ns run by under 2%, and a noise grid of the loop sources from 10 kHz instead of 1 kHz changed it by nothing measurable, so both were left as they were.

The budget was run alone on the fit of each corner, before and after the change, with the Ip codes that the model bench chose (23 and 22 at tt, 20 and 20 at ss_hot, 25 and 24 at ff_cold):

.. list-table::
   :header-rows: 1

   * - Corner, N
     - Jitter (ps)
     - VCO at 1 MHz (dBc/Hz)
     - Filter gain (dB)
     - CPU (s)
   * - tt, 30
     - 0.3965 / 0.3968
     - −114.77 / −114.72
     - 4.584 / 4.206
     - 182 / 121
   * - tt, 31
     - 0.4144 / 0.4144
     - −113.36 / −113.36
     -
     - 99 / 67
   * - ss_hot, 30
     - 0.4431 / 0.4428
     - −115.33 / −115.36
     - 2.070 / 2.090
     - 125 / 107
   * - ss_hot, 31
     - 0.4439 / 0.4436
     - −114.93 / −114.99
     -
     - 72 / 58
   * - ff_cold, 30
     - 0.3260 / 0.3247
     - −114.51 / −114.66
     - 5.072 / 5.172
     - 170 / 144
   * - ff_cold, 31
     - 0.3361 / 0.3376
     - −113.91 / −113.76
     -
     - 93 / 77

Each cell gives the figure before and after. The rows that the model bench judges move by at most 0.45% in jitter and 0.15 dB in the VCO, and the filter gain by −0.38 dB at tt and under 0.1 dB elsewhere. The CPU is that of the budget's own ngspice processes and of its Python, on the shared machine with other simulations running on the other cores, and it scatters by about 10% from run to run (the run before the change at tt took 281 s here against 249 s in CI). The time points of the ISF runs are a steadier measure. They fell by 23.5% at tt, 24.3% at ss_hot and 23.3% at ff_cold, Taking the ISF runs' CPU as proportional to their time points puts the budget of the CI run of 5071855 (249, 199 and 270 s) at about 195, 155 and 210 s. The target of 150 s a corner is not reached by these cuts.

Runs
----

Every figure is an estimate from simulated noise on the model fitted to the schematic with the bank extracted (the joined extraction), and the noise decks simulate the schematic cells with the joined bank. The fit is that of ``python3 -m wicktail.model_bench --corner tt --run build/model/tt`` on the tree of commit 757d4da, which also gave the direct runs at tt and the figures before the change at tt. The cold starts chose Ip code 23 at N = 30 and 22 at N = 31, and every later run used those codes and that fit, also at ss_hot and ff_cold.

- Before the change at ss_hot and ff_cold: ``python3 -m wicktail.noise --corner C --fit build/model/tt/fit.json --n 30 --ip-code 23`` and ``--n 31 --ip-code 22 --without-filter-off`` on the tree of commit 757d4da.
- After the change: ``noise.budget`` called as the model bench calls it, at tt on the tree of commit b62ffc8 with the stretch of 3 cycles and the single crossing that commit 60f2d4b made the default, and at ss_hot and ff_cold on the tree of commit 60f2d4b. The runs with stretches of 4 cycles and with 16 and 12 kicks a node were made the same way, with those settings, on the trees of commits 34cd16b to 0a55683.
- The runs of N = 31 at ff_cold with one cut undone were made the same way on the tree of commit 60f2d4b, the one with the divider on the decks of commit 757d4da.
- The scaled and mixed figures come from the budget's arithmetic rerun on the files of those runs, without new simulations.
- The start kick and the tank stretches: ``python3 -m wicktail.noise``'s ``budget`` called as the model bench calls it (both N side by side, the VCO without its filter at N = 30 only), on the fits of ``signoff sim signoff/pll.toml model --corner C`` on the tree of commit efaf111, before the change on that tree and after it on the tree of commit 2aa516e. The cuts that were dropped were run the same way with those settings. The figures are estimates from simulated noise on the schematic cells with the joined bank extraction.
