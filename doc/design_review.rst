Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by hand and in arithmetic, with no circuit simulation. A second review of the plan later added three cases (S1 to S3), and a review held after the first loop was built at tt, before the controller, the models and the corner benches, added findings 9 to 13. Later rounds, held on the landed netlists and benches, added findings 14 to 30, and rows 22 to 24 below are those on the CPU time of CI; the other findings of those rounds are not in this table yet. The table keeps each fault with its failing case, the fix that the design carries, and the test or run that covers it. Where that test is not built yet, the row says so, and the item stands in ``signoff/pending``.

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
     - Logic bench cases ``step_0.9`` and ``step_0.1_above_band_10`` (``tb/logic_bench.sv``, rows ``logic_failures`` and ``logic_cases``), and the model bench's cold start at N = 30 and 31 at every corner (row ``lock_time``).
   * - 2
     - vref carries the trim current through R but was an unbuffered ladder tap.
     - 2 × 41.7 µA through a 1.2 kΩ tap moves vref by 75 mV, the trim reads 1.48 times high and sets fc = 1.35 MHz.
     - serious
     - A follower after the vref filter (≤ 25 Ω, ±200 µA), and the filter precharged during start-up (input ``pre`` of the bias cell).
     - Development bench ``bias`` at tt prints the move of vref under the trim current and its settling with and without precharge. Rows ``pump_trim_up`` and ``pump_trim_dn`` of ``signoff/pll.toml`` hold vp − vref under the two trim units within 5% of 2·I_unit·R at every corner, and the model bench's fit carries vref's settling into the cold start (row ``lock_time``).
   * - 3
     - The trim code range was too narrow, and an out-of-range trim kept the nominal code.
     - At half the nominal gain the code needed is 32, above a 4-bit range, and fc falls to 1.0 MHz.
     - serious
     - A 6-bit proportional pump code of 41.7 µA units, nominal 24, covering 0.38 to 2.5 times the gain, clamped at the end code with a flag.
     - The 6-bit code is in ``pump_prop``, and the development bench ``pump`` prints the code-24 currents. Logic bench cases ``trim_gain_0.45_n31``, ``trim_gain_2.2_n30`` and ``trim_gain_0.3_clamps`` (clamp at 63 and trim fail).
   * - 4
     - A frequency-count lock detector cannot see errors below about 9 MHz.
     - vi pinned at vlo with the VCO 3 MHz low: every 256-cycle window counts 255 or 256, so lock stays set.
     - serious
     - A phase-window detector from the PFD (``late``) with lock after 1024 clean cycles and loss after four late ones, plus a running edge-count check. The definition of ``late`` is changed by S1.
     - The ``pfd`` rows of ``signoff/pll.toml`` check ``late`` for both signs of error at every corner. Logic bench cases ``vi_pinned_1mhz_off`` (never locks), ``loss_after_four_late`` and ``loss_on_edge_slip``.
   * - 5
     - Directly cross-coupled complementary pairs and the PMOS tail do not fit in 1.14 V at the slow and cold crossing.
     - Vthn + \|Vthp\| reaches about 1.17 V at ss and −40 °C, above the supply before the tail takes any voltage.
     - serious
     - Both pairs are cross-coupled through cap_cmim, with their gates biased through rppd, so the stack needs only saturation voltages.
     - Development bench ``vco_tune`` at tt prints the tail voltage, and the ``vco_start`` rows check start-up and swing at tt, ss_hot and ff_cold. At ss, −40 °C and 1.14 V (``make crossings``) the tank starts in 12.4 ns but swings only 0.436 V, too little for the LO buffer, because the tail follows the beta multiplier down to 0.91 mA (``doc/crossings.rst``, ``signoff/pending``).
   * - 6
     - A vi range of 35 MHz at 60 MHz/V cannot give 10 MHz of overlap at ss_hot.
     - ss_hot band step 24.5 MHz at 2.50 GHz, with 31 MHz of range, leaves 9 MHz of overlap.
     - moderate
     - Kvi about 75 MHz/V at vmid and at least 40 MHz over 0.3 to 0.9 V at every corner, with Ci of 12.5 pF.
     - Development bench ``vco_tune`` at tt prints the vi range of the lowest and highest band, and row ``band_overlap`` of ``signoff/pll.toml`` holds the least overlap of adjacent bands to 10 MHz at every corner on the extracted bank (27.3 MHz at ss_hot).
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
     - Rows ``pfd_late_lead``, ``pfd_late_lag`` and the three ``pfd_late_clear`` rows of ``signoff/pll.toml`` run the ``pfd`` bench at every corner (div 3 ns and 0.5 ns ahead and behind, and aligned). ``model/pfd_model.sv`` sets late from pulse width, and ``tests/test_models.py`` checks it for ±3 and ±1.1 ns (set) and ±0.9, ±0.5 and 0 ns (clear). The logic bench's ``loss_after_four_late`` case runs the controller on that model.
   * - S2
     - The model agreement row can compare the fitted oscillator with itself.
     - A fit that returns half the true Kvp is used by both the model and the behavioural settling run, so their responses agree while the transistor loop has twice the modelled bandwidth.
     - serious
     - The model is also compared with the ten-cycle all-transistor response to a phase offset at every corner, and with the transistor lock run at tt, and the largest difference is reported.
     - The loop bench's ``step_error_pct`` (row ``model_agreement``) is the larger of two differences: the model against the settling run, whose oscillator comes from the fit, and the model against ten reference cycles all on transistors at every corner.
   * - S3
     - Nothing sets the common mode of the capacitively coupled oscillator.
     - With the NMOS gates at a fixed bias and the PMOS tail fixing its own current, a 5% current difference moves the drains by about 0.2 V, and the large-signal rise of the NMOS current pushes the NMOS pair into triode.
     - serious
     - The NMOS gates are biased through rppd from the tank common mode, sensed by two 41 kΩ rppd on outp and outn, so the NMOS pair is diode-connected for common mode only and the drains settle at its Vgs for its share of the tail current, tracking threshold. The coil also ties outp and outn together at DC.
     - Rows ``vco_common_mode`` and ``vco_imbalance`` of ``signoff/pll.toml`` run the ``vco_start`` bench (real bias and LO buffer) over ten mismatch samples at tt, and ``vco_common_mode_corners``, ``vco_startup`` and ``vco_swing`` at every corner. The crossing run at ss, −40 °C and 1.14 V (``make crossings``) starts in 12.4 ns but swings only 0.436 V (``doc/crossings.rst``, ``signoff/pending``).
   * - 9
     - The trim ran while the pumps were disabled, so it measured nothing.
     - The trim units take their bias from the pumps' ibias, which en = 0 pulls to vdd. With the pumps off until the close, two units give about 55 nA instead of 83.4 µA, the count difference is 0 or 1, the code clamps at 63 with trim fail on every cold start, and fc is about 4.8 MHz.
     - serious
     - The controller enables the pumps from start-up with the Ip and Ii codes at 0 and vi forced, and writes the codes at the close.
     - Rows ``pump_trim_up`` and ``pump_trim_dn`` (bench ``pump_trim``: trim offsets of vp with en high, code 0 and the PFD running off lock at N = 16, every corner). The logic bench's cold starts run the pump model with its enable recovery from the fit.
   * - 10
     - The late-based lock detector cannot see a pinned integrator.
     - With vi at a rail the loop is type I through vp alone. After trim, 1 ns of static error holds 30 MHz, so a 1 MHz offset needs 33 ps and late never fires, and lock stays set up to about 24 MHz of offset.
     - serious
     - A vi_window cell of two comparators against the vlo and vhi taps. Lock is lost after 64 consecutive cycles outside the window, and never gained while outside.
     - Bench ``vi_window`` (thresholds against the taps at every corner) and the logic bench case ``vi_pinned_1mhz_off``.
   * - 11
     - The trim measures a chord of the C-V curve, while the model and the preset used the slope at vref.
     - Kvp is taken at vmid ± 0.1 V but the trim works at ± 0.21 V. A tanh C-V through the measured points puts the chord at 0.91 of the slope, so the code comes out 28 rather than 26 and fc 2.23 MHz.
     - moderate
     - The model bench measures both the slope and the ± 0.21 V chord of every band, the VCO model carries the C-V curve as the fitted table, and the controller's trim constant is set from the chord-to-slope ratio.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` (model bench, every band after its own trim, every corner), compared with the transistors by ``model_agreement``.
   * - 12
     - The varactor gate resistors set the VCO's noise, which hides the tail filter.
     - 52 kΩ on each of the four varactor gates gives about −112 dBc/Hz at 1 MHz through Kvp and Kvi, the whole VCO budget, so removing all tail noise moves the total by under 1 dB.
     - moderate
     - Gate resistors of about 5 kΩ, vgate decoupled by cap_cmim, and the gate, vgate and vref noise in the budget.
     - The noise budget by source in the model bench at every corner (rows ``jitter`` and ``filter_benefit``).
   * - 13
     - The loop bench could not fit its 20-minute budget.
     - The tt lock run took 11.5 ms a step for about 415 MOSFETs, and a mixed deck keeping 8 ps steps for 2 µs runs 20 to 30 minutes a corner before the fit and the ten-cycle run.
     - moderate
     - The settling run models the VCO and MMD as one fitted phase integrator that emits div_clk, so the time step follows the reference edges, and the run stops at settling plus 40 cycles.
     - The CPU time of each bench in the README.
   * - 22
     - CI no longer fitted a two-core machine once the benches stopped sharing results.
     - The whole of CI took 264 to 331 core-minutes (47.8 to 55.8 minutes on eight cores), about 130 to 165 minutes on two cores against CI's 120, and two bank faults, the offset samples at ss_hot, the detector's mismatch samples and the lock comparison had been left out to hold even that.
     - serious
     - A CPU budget for every part of CI. The model's oscillator table is fitted to the tank's equation from the vi ends of every band and the full curves of bands 0 and 15 (``doc/vco-table.rst``), the ten-cycle run and the lock run start the oscillator once, the loop bench's model starts from the measured drift, the shorter benches stop once their figures settle, and every pool of ngspice runs is sized from the cores that the bench may use. The fault and the sampled rows are back.
     - CI core-minutes and the two-core wall time of a clean clone, in the README's CPU time. Not met yet: the two-core run of commit d6dd424 took 175.6 core-minutes in 93.1 minutes but stopped the loop bench at ss_hot, and with that corner and the PFD deck as it stands the tree comes to about 190 core-minutes, so ``model_bench_cpu`` stays in ``signoff/pending``. The six-core run of commit 6173466 exited 0 with pll SIGNOFF OPEN in 68.3 minutes and 204.2 core-minutes. The lock run's comparison with the model (``lock_model_agreement``) is built and met.
   * - 23
     - No circuit fault moved a row of the model.
     - The integrating capacitor's fault had moved from phase_margin to integral_capacitance to save CPU, so a slip that only the model's rows show had no planted case.
     - moderate
     - The bank's top bit drawn with ten units (``tests/faults/bank_msb_oversized.patch``), which passes DRC and LVS, is a fault on band_overlap of the model bench.
     - Fault ``bank_msb_oversized`` of ``signoff/pll.toml``, caught by band_overlap at every corner (−19.1, −27.0 and −11.0 MHz in the CI of commit 5071855).
   * - 24
     - The first CPU budget did not close.
     - Its lines added to 161 core-minutes before the build, the unit tests and the bank's configuration, the loop bench's fit plus one ten-cycle run measured 19 to 22 minutes against 14, and the model-row fault alone reruns the model bench three times.
     - serious
     - A budget of 180 core-minutes with a line for every run, the model-row fault counted in the faults line, and no eight-core wall-time aim below the lock run's.
     - The CPU table of the README's CPU time, a line for every part of CI with its measured figure.

   * - 25
     - The documents did not say that the synthesizer fails at ss, −40 °C and 1.14 V.
     - At tail code 0 the divider gives no edge there, so the band search counts nothing.
     - serious
     - The datasheet, README and crossings note state it until the controller's amplitude step is built.
     - ``controller_amplitude_step`` in ``signoff/pending``.
   * - 26
     - The trim and the model took the pumps' DC current, while the PFD and pumps deliver 1.2 to 1.35 times that charge near lock.
     - The trimmed transistor loop ran up to about 2.8 MHz.
     - serious
     - Charge gain fitted into the model's pumps, and the trim divides by 1.32.
     - Rows ``bandwidth_charge_low``, ``bandwidth_charge_high`` and ``phase_margin_charge`` of the model bench.
   * - 27
     - The integral pump took a net 1.5 fC a cycle at zero skew.
     - Nominal offset near +18 ps at tt and ff_cold, and one of thirty samples at tt over 30 ps.
     - serious
     - Dump switches narrower than the output switches in pump_int.
     - Rows ``offset_tt_samples``, ``offset_ff_cold`` and ``offset_window_ends``.
   * - 28
     - The integral pump's unit sources lost 2.9% of their current with vi at vhi at ss_hot.
     - Mismatch samples at ss_hot reached −34.1 ps with vi at vlo and +31.0 ps at vhi.
     - serious
     - Unit sources twice as wide at the same length, SDD 2.65 µm.
     - Rows ``offset_vlo_ss_hot``, ``offset_vhi_ss_hot`` and ``offset_vhi_ff_cold``.
   * - 29
     - pump_int's dump buffer sat 2 to 8 mV below vi, 2.5 mV (1σ) over mismatch.
     - Thirty samples at ff_cold, vi at vhi: up to +43.4 ps.
     - serious
     - Matched dump buffer without systematic offset, MCAS 40 µm, SDD 2.2 µm.
     - Rows ``offset_vhi_ss_hot``, ``offset_vhi_ff_cold`` (thirty samples).
   * - 30
     - pump_int's balance moves 10 to 13 ps with vi, with extremes inside the window.
     - Thirty samples: −34.6 ps at tt (0.48 V), +30.5 ps at ss_hot (0.51 V).
     - serious
     - Not fixed; ten changes tried.
     - ``make offset_window``; two rows pending.
