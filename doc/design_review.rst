Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by hand and in arithmetic, with no circuit simulation. A second review of the plan later added three cases (S1 to S3). The table keeps each fault with its failing case, the fix that the design carries, and the test or run that covers it. Where that test is not built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 24 8 22 16

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A four-step binary band search can end a whole band from the target, out of reach of vi.
     - N = 31 at tt with bands 21.7 MHz apart: the search keeps the band at 2.460 GHz, vi must move 20 MHz past vhi, although the next band needs 2 MHz.
     - serious
     - A fifth count of the neighbouring band, and the nearer count wins.
     - Not built yet: logic bench case with the target 0.9 step above a band, and the model bench search at N = 30 and 31 at every corner.
   * - 2
     - vref carries the trim current through R but was an unbuffered ladder tap.
     - 2 × 41.7 µA through a 1.2 kΩ tap moves vref by 75 mV, the trim reads 1.48 times high and sets fc = 1.35 MHz.
     - serious
     - A follower after the vref filter (≤ 25 Ω, ±200 µA), and the filter precharged during start-up (input ``pre`` of the bias cell).
     - Development bench ``bias`` at tt prints the move of vref under the trim current and its settling with and without precharge. The sign-off row through the model bench is not built yet.
   * - 3
     - The trim code range was too narrow, and an out-of-range trim kept the nominal code.
     - At half the nominal gain the code needed is 32, above a 4-bit range, and fc falls to 1.0 MHz.
     - serious
     - A 6-bit proportional pump code of 41.7 µA units, nominal 24, covering 0.38 to 2.5 times the gain, clamped at the end code with a flag.
     - The 6-bit code is in ``pump_prop``, and the development bench ``pump`` prints the code-24 currents. The logic bench cases at 0.45 and 2.2 times the gain are not built yet.
   * - 4
     - A frequency-count lock detector cannot see errors below about 9 MHz.
     - vi pinned at vlo with the VCO 3 MHz low: every 256-cycle window counts 255 or 256, so lock stays set.
     - serious
     - A phase-window detector from the PFD (``late``) with lock after 1024 clean cycles and loss after four late ones, plus a running edge-count check. The definition of ``late`` is changed by S1.
     - The ``pfd`` rows of ``signoff/pll.toml`` check ``late`` for both signs of error at every corner. The logic bench case with a 1 MHz offset and vi pinned is not built yet.
   * - 5
     - Directly cross-coupled complementary pairs and the PMOS tail do not fit in 1.14 V at the slow and cold crossing.
     - Vthn + \|Vthp\| reaches about 1.17 V at ss and −40 °C, above the supply before the tail takes any voltage.
     - serious
     - Both pairs are cross-coupled through cap_cmim, with their gates biased through rppd, so the stack needs only saturation voltages.
     - Development bench ``vco_tune`` at tt prints the tail voltage, and the ``vco_start`` rows check start-up and swing at tt, ss_hot and ff_cold. The start-up run at ss, −40 °C and 1.14 V is not built yet.
   * - 6
     - A vi range of 35 MHz at 60 MHz/V cannot give 10 MHz of overlap at ss_hot.
     - ss_hot band step 24.5 MHz at 2.50 GHz, with 31 MHz of range, leaves 9 MHz of overlap.
     - moderate
     - Kvi about 75 MHz/V at vmid and at least 40 MHz over 0.3 to 0.9 V at every corner, with Ci of 12.5 pF.
     - Development bench ``vco_tune`` at tt prints the vi range of the lowest and highest band. The ``band_overlap`` row is not built yet.
   * - 7
     - CI cannot meet its 30-minute aim on the plan's own budgets.
     - About 170 core-minutes for a clean run plus 110 for the faults, with the tt lock run alone budgeted at 40 minutes.
     - moderate
     - CI is budgeted at 45 to 60 minutes with the lock run first, and every fault is aimed at the cheapest row.
     - The CPU time of the lock bench is recorded in the README.
   * - 8
     - The pump power line was understated.
     - Steering 2 × 1 mA takes 2.4 mW, not 1.5 mW.
     - moderate
     - The power budget is corrected to 13.7 mW.
     - The ``lock`` bench prints the power of the locked loop at tt.
   * - S1
     - The lock detector cannot see a divider edge that leads the reference.
     - With div 3 ns ahead, dn rises 3 ns early and both outputs reset 150 to 300 ps after the reference edge, so nothing is high 1 ns after that edge, lock is reported, and the edge counts stay equal.
     - serious
     - ``late`` is set from pulse width: up or dn high for more than 1 ns from its own rising edge, held for the reference cycle that follows.
     - Rows ``pfd_late_lead``, ``pfd_late_lag`` and the three ``pfd_late_clear`` rows of ``signoff/pll.toml`` run the ``pfd`` bench at every corner (div 3 ns and 0.5 ns ahead and behind, and aligned). The controller and its logic bench are not built yet, and the model must copy the new definition.
   * - S2
     - The model agreement row can compare the fitted oscillator with itself.
     - A fit that returns half the true Kvp is used by both the model and the behavioural settling run, so their responses agree while the transistor loop has twice the modelled bandwidth.
     - serious
     - The model is also compared with the ten-cycle all-transistor response to a phase offset at every corner, and with the transistor lock run at tt, and the largest difference is reported.
     - Not built yet: the loop bench and its step comparison stand in ``signoff/pending`` with this rule in their reason.
   * - S3
     - Nothing sets the common mode of the capacitively coupled oscillator.
     - With the NMOS gates at a fixed bias and the PMOS tail fixing its own current, a 5% current difference moves the drains by about 0.2 V, and the large-signal rise of the NMOS current pushes the NMOS pair into triode.
     - serious
     - The NMOS gates are biased through rppd from the tank common mode, sensed by two 41 kΩ rppd on outp and outn, so the NMOS pair is diode-connected for common mode only and the drains settle at its Vgs for its share of the tail current, tracking threshold. The coil also ties outp and outn together at DC.
     - Rows ``vco_common_mode`` and ``vco_imbalance`` of ``signoff/pll.toml`` run the ``vco_start`` bench (real bias and LO buffer) over ten mismatch samples at tt, and ``vco_common_mode_corners``, ``vco_startup`` and ``vco_swing`` at every corner. A start-up run at ss, −40 °C and 1.14 V is not built yet.
