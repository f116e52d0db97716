CPU of the PFD and pump benches
===============================

Four deck benches of ``signoff/pll.toml`` run the PFD and the pumps on transistors: pfd (``benches/dev/pfd.sp``), pfd_charge, pump_trim and offset. The offset deck also serves the spur bench, which runs it with a last record at the skew found. We cut their CPU by taking out simulation that no figure reads. What each deck measures, its windows and its samples are unchanged. Together pfd, pfd_charge, offset and the spur bench took about 15% less CPU at the corners run, leaving the pump trim bench aside (table below), well short of half. What is left is mostly the edges, at the step sizes that the figures need, and operating points that only gmin stepping finds.

Where the time went
-------------------

``rusage`` in hand copies of each deck (the run folders of ``signoff sim``, run with ``ngspice -b`` on one core) gave this picture at tt:

- Every operating point of the four decks goes through dynamic gmin stepping at every corner, after a plain Newton step that never converges (100 iterations, 400 in the pfd deck, where ``itl1`` is raised). ngspice's gmin stepping starts from zero node voltages whatever came before, so that step is wasted. The operating point is about a fifth of each offset run (about 890 of 3330 iterations in the first run of a sample, 100 of them in the plain Newton step) and 1400 of 5600 iterations in the pfd deck.
- In the pfd deck the matrix work is heavy for its 4400 equations. Sparse 1.3 took 67 s of analysis against 47 s with KLU, on the same 1285 time points.
- The pfd deck ran 1 ns past the third reference edge at 27 ns, which no window reads.
- The time step limit sets most points between the edges. In the offset deck a cycle holds about 105 points at the rising edges, 47 at the falling edges and 50 of 200 ps in between. In pump_trim the limit sets about 1000 of 2750 points a run.
- The pump trim deck read the kit's models again (``alterparam`` and ``reset``) for its second run. The charge deck ran 3 ns past its last window.

Changes
-------

.. csv-table::
   :header: "Deck", "Change", "Figures"

   "all four", "``noopiter``, so the operating point goes straight to gmin stepping", "same operating point, bit for bit in the offset deck at tt"
   "pfd", "KLU, and the run stops at 27 ns", "every printed figure the same to its last digit at every corner"
   "pump_trim", "trim sources changed with ``alter`` instead of a reset", "see below"
   "offset", "steps of up to 400 ps", "see below"
   "pfd_charge", "the run stops 0.1 ns after its last window", "every printed figure the same to its last digit at every corner"

Tried and not taken
-------------------

- Steps of up to 400 ps in the pump trim deck (against 200 ps) moved both trim errors by 0.01 percentage points or less at tt and ff_cold, but at ss_hot the trim_dn run stopped at 196 ns on a time step too small at ref_pfd.
- Steps of up to 50 ps in the pfd deck (against 25 ps) moved the reset delay by 3.3 ps at tt.
- Steps of up to 100 ps in the charge deck (against 50 ps) moved int_gain_100ps by 0.02 at tt.
- Steps of up to 1 ns in the offset deck moved the worst ss_hot sample (sample 6) from 24.14 to 23.87 ps. A reltol of 2e-4, or a trtol of 14 with reltol at 1e-4, moved sample 1 at tt from 4.34 to 3.87 ps.
- ``.ic`` on the state nodes of the five PFDs of the pfd deck sped up its operating point, but the lead3 case starts with dn asserted (div is high at time zero), and dn_width_lead3_ps fell from 3217 to 193 ps.
- Source stepping (``gminsteps=0``) in place of gmin stepping saved about a third of each operating point, but it lands on another state of the PFD's floating nodes. pfd_power_uw moved by 3%, and pump nodes of the offset deck by up to 52 µV.
- A larger ``gminfactor`` (30 or 100) took more iterations, and a larger ``itl1`` never let plain Newton converge.
- Both pump trim units as two copies of the case in one run, with the unit current cell once, ran half the iterations but took 103 s against 98 s for the two runs at tt, since each iteration of the larger circuit cost more than twice as much.
- The unit current cell of pump_trim is about a third of its transistors and only its operating point is read. ngspice cannot take it out of the circuit between analyses (``.if`` is not read again after ``alterparam`` and ``reset``), so it stays.

Comparison
----------

Each bench ran at every corner with ``/usr/bin/time taskset -c 6 signoff sim -j 1 --out DIR signoff/pll.toml BENCH --corner C``, first with the deck of commit 45b3ca6 and then with the deck of commit a49412c (for offset, pfd and pfd_charge the same deck as commit 3e89af1), one after the other on the same tree (schematic, bank extracted) on a machine shared with other work. CPU is user plus system time of the whole command in seconds. The pump trim runs after the change ran after all the others, the one at ss_hot on a core shared with the spur bench, and at tt and ff_cold alone some minutes later, where they read 7 to 22% above the runs before. We take their CPU as not comparable, and hand runs of the pump trim deck at tt stand in for it (below). ``--corner tt`` runs the ten samples of both offset rows once.

.. csv-table::
   :header: "Bench", "Corner", "Before (s)", "After (s)", "Change"

   pfd, tt, 61.8, 43.9, −29%
   pfd, ss_hot, 52.2, 36.2, −31%
   pfd, ff_cold, 65.1, 35.9, −45%
   pfd_charge, tt, 54.4, 54.2, −0%
   pfd_charge, ss_hot, 45.2, 44.9, −1%
   pfd_charge, ff_cold, 51.0, 46.9, −8%
   pump_trim, tt, 87.4, 106.3, not comparable
   pump_trim, ss_hot, 82.7, 101.8, not comparable
   pump_trim, ff_cold, 93.4, 100.3, not comparable
   offset, tt, 258.5, 215.2, −17%
   offset, ss_hot, 231.8, 223.1, −4%
   spur, tt, 116.7, 99.0, −15%
   all but pump_trim, , 936.8, 799.4, −15%

The pfd and pfd_charge benches printed every figure the same to its last digit at every corner, and pump_trim did at ss_hot and ff_cold. The rows' figures that moved are below. The tolerance is the larger of 1% of the figure and 10% of its distance to the nearest limit.

.. csv-table::
   :header: "Row", "Corner, sample", "Before", "After", "Tolerance"

   pump_trim_up, tt, −0.2927, −0.2927, 0.471
   pump_trim_dn, tt, −0.6022, −0.6023, 0.440
   pump_trim_up, ss_hot, −0.6545, −0.6545, 0.435
   pump_trim_dn, ss_hot, 0.1588, 0.1588, 0.484
   pump_trim_up, ff_cold, −0.4470, −0.4470, 0.455
   pump_trim_dn, ff_cold, −0.9181, −0.9181, 0.408
   static_phase_error, tt 1, 4.337, 4.391, 2.566
   static_phase_error, tt 2, 9.281, 9.325, 2.072
   static_phase_error, tt 3, 10.709, 10.896, 1.929
   static_phase_error, tt 4, 20.303, 20.256, 0.970
   static_phase_error, tt 5, 9.296, 9.598, 2.070
   static_phase_error, tt 6, 24.242, 24.216, 0.576
   static_phase_error, tt 7, 1.360, 1.339, 2.864
   static_phase_error, tt 8, 1.823, 1.979, 2.818
   static_phase_error, tt 9, 8.031, 8.020, 2.197
   static_phase_error, tt 10, 18.268, 18.274, 1.173
   offset_ss_hot, ss_hot 1, 7.969, 7.979, 2.203
   offset_ss_hot, ss_hot 2, 6.430, 6.896, 2.357
   offset_ss_hot, ss_hot 3, 5.960, 5.855, 2.404
   offset_ss_hot, ss_hot 4, 22.523, 22.525, 0.748
   offset_ss_hot, ss_hot 5, 2.219, 2.199, 2.778
   offset_ss_hot, ss_hot 6, 24.141, 24.134, 0.586
   offset_ss_hot, ss_hot 7, 10.734, 10.793, 1.927
   offset_ss_hot, ss_hot 8, 13.670, 13.578, 1.633
   offset_ss_hot, ss_hot 9, 1.964, 2.113, 2.804
   offset_ss_hot, ss_hot 10, 13.807, 13.782, 1.619
   reference_spur, tt, −50.23, −50.24, 0.82

The largest move, 0.47 ps in ss_hot sample 2, is a fifth of that sample's tolerance. That sample and tt samples 3 and 5 ended their search on a step of 0.7 to 1.2 ps before the change, where a small change of drift moves the last secant by about as much. Sample 8 at tt now ends in two runs instead of three. The worst samples moved by 0.03 ps at tt and 0.01 ps at ss_hot.

The spur bench (``signoff sim -j 1 signoff/pll.toml spur --corner tt``) runs the offset deck with a last record at the skew found. Its figures moved as follows, and its pumps run took 42.0 CPU-seconds against 50.7. Both spur runs shared their core with another run (the pump trim run at ss_hot and the unit tests).

.. csv-table::
   :header: "Figure", "Before", "After"

   spur_dbc, −50.23, −50.24
   vp1_mv, 3.32133, 3.31577
   vi1_mv, 0.010023, 0.010040
   static_skew_ps, 18.205, 18.141

Hand runs of the pump trim deck at tt, before and after the change and one after the other, took 109.5 and 104.4 CPU-seconds (``ngspice -b`` on one core), and a second such pair after the runs above took 100.9 and 83.2 CPU-seconds. The two decks ran 24770 and 24742 Newton iterations, so the change saves little more than the second reading of the models, and most of the spread between the pairs is the shared machine.

The pfd bench at the slow and cold crossing (``signoff sim -j 1 crossings/pll.toml pfd --corner ss_cold_low``, commit a49412c) still finds its operating point by gmin stepping alone and meets every pfd row, with a reset delay of 283.9 ps.

We did not run the offset deck at ff_cold, where no row samples it, nor the fault pump_int_down_bit2_half, whose ten tt samples read 60.96 to 94.32 ps before the change against moves of at most 0.47 ps here. Of the crossings only the pfd bench at ss_cold_low was run (below). The whole of CI was not run.
