Noise budget CPU
================

The noise budget runs at N = 30 (tail filter in and out) and at N = 31 (filter in) at every corner. At N = 30 it simulates four ISF transients, two device-noise decks, the edge deck and the loop-source deck, and at N = 31 two ISF transients and one of each other deck. The ISF transients are over 80% of its CPU. Their load time is almost all PSP model evaluation (perf on a 15 ns ISF run put half of the CPU in the PSP model alone), at about 3.4 Newton iterations a time point, so an ISF run costs what its time points cost.

Changes
-------

- The loop and device-noise decks run no ``op`` before ``noise``, because ngspice's noise analysis solves its own operating point. The loop deck ran four operating points and now runs two. The pumps are switched on by ``alter`` on the two pulse sources instead of ``alterparam`` and ``reset``, which kept a second parse. The grouped loop sources agree with the old deck within 1e-7, and the device tables are unchanged.
- The loop deck takes ngspice's default operating-point search instead of ``itl1=500 gminsteps=50``. At every corner and at the band and Ip code of both N, with the pumps off and on, it converged in 1308 to 1560 iterations for both noise analyses against 2849 to 3638, and the grouped loop sources agree within 1.4e-5.
- The kicked ISF run ends one cycle past the crossing that reads its last kick, 3 cycles after that kick instead of 5. The run is the same up to its end, so the crossings read are the same. A unit test cuts a planned record at this stop and one cycle earlier.

Results
-------

Every figure of noise.json that the budget prints (jitter, jitter by source, VCO and total phase noise at 1 MHz, filter gain, linearities, swing, frequency, fc and phase margin) is the same before and after to the printed digits at every corner, and the jitter by source moved by under 1e-9 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - jitter_ps (N = 30 / 31)
     - vco_pn_1mhz_dbc (N = 30 / 31)
     - filter_gain_db
   * - tt
     - 0.3971 / 0.4148
     - −114.68 / −113.32
     - 4.205
   * - ss_hot
     - 0.4428 / 0.4436
     - −115.36 / −115.00
     - 2.127
   * - ff_cold
     - 0.3249 / 0.3361
     - −114.64 / −113.94
     - 5.209

The CPU is the budget's own (its ngspice processes and its Python), both N added, from runs of the old and new trees taken in turn on one core of the shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Budget CPU (s)
     - Loop deck CPU, both N (s)
     - ISF time points, both N
   * - tt
     - 186.3 / 164.9
     - 22.3 / 6.2
     - 49256 / 48880
   * - ss_hot
     - 151.9 / 145.3
     - 15.1 / 5.6
     - 42792 / 42464
   * - ff_cold
     - 222.7 / 199.8
     - 18.0 / 5.7
     - 53396 / 52988

Each cell gives before and after. The loop deck falls to a third and the ISF time points by 0.8%, which puts the saving at about 17, 11 and 14 s a corner. The ISF runs' CPU scatters by 10 to 20% from run to run with the machine's load (the same ISF run at tt took 29.9 s and 35.6 s in two runs), so the measured totals of about 12%, 4% and 10% carry that scatter. The aim of a third is not reached. What remains is the six ISF transients, and no cut of them that keeps their figures was found.

Tried and not adopted
---------------------

- A 10 ps step limit in the ISF runs instead of 8 ps cut their time points by 7% at tt, N = 30, and moved the VCO at 1 MHz from −114.68 to −115.12 dBc/Hz and the filter gain from 4.205 to 4.601 dB. The figures at 8 ps are therefore not settled in the step either.
- Saving only the probes that the budget reads gave the same record and the same CPU within 2% on a 15 ns ISF run.
- A shorter kick-free run, with 2% instead of 4% of margin on its length, would save about 2% of those runs. It was kept at 4% because the fault bank_msb_oversized put the VCO 2.1% off its carrier at tt and ff_cold in CI, and a band that far below the carrier would no longer hold the kicks.
- The kicked run repeats the kick-free run's operating point and start-up, about 12% of its time points. ngspice's snapshot commands (``snsave`` and ``snload``) could carry the state across, but ngspice calls them experimental and they were not run.

Runs
----

The budget was run by hand as ``taskset -c 4 python3 -m wicktail.noise --corner C --fit FIT --run DIR --n 30 --ip-code CODE`` and with ``--n 31 --without-filter-off``, under ``/usr/bin/time -v``, with the fits of ``signoff sim signoff/pll.toml model`` from the CI run of commit 29eee8c and the Ip codes of its cold starts (23 and 22 at tt, 20 and 20 at ss_hot, 25 and 24 at ff_cold). The runs before the change are on the tree of commit 45b3ca6 and the runs after it on the tree of commit e2edfa7. The 10 ps run is the tree of commit 5a2697f with that step limit. All figures are model estimates from simulated noise on the schematic cells with the joined bank extraction, and they match those of that CI run. The model bench and the fault were not run.
