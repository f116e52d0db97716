Crossings
=========

CI holds every block to its rows at the three corners of the locked limits, which are the specification's extremes: tt, ss_hot (ss, 1.14 V, 125 °C, wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs passives). The specification's ranges also allow their crossings, so before the corners count as closed we run the shortest bench of each analog block once more at four corners outside CI.

.. csv-table::
   :header: "Corner", "Transistors", "Supply", "Temperature", "Resistors, capacitors, HBT"

   ss_cold_low, ss, 1.14 V, −40 °C, wcs
   ff_hot_low, ff, 1.14 V, 125 °C, bcs
   tt_wcs, tt, 1.2 V, 27 °C, wcs
   tt_bcs, tt, 1.2 V, 27 °C, bcs

How it runs
-----------

``make crossings`` runs ``scripts/crossings``, which calls ``signoff sim`` once per corner on two configurations outside ``signoff/``, since CI runs every configuration there. ``crossings/pll.toml`` includes ``signoff/pll.toml`` unchanged and ``crossings/vco_bank.toml`` includes ``signoff/vco_bank.toml``, and both add the four corners of ``crossings/corners.toml``. The sign-off benches are therefore judged against their own rows. The development decks of the blocks that have no sign-off bench are added as benches of ``crossings/pll.toml``, with rows that carry the block targets of the architecture. Every run uses two cores, seed 1 and ``--samples 0``. Each corner's table from signoff goes into ``build/crossings/results.md``. A miss is recorded and the runs go on, and the target exits non-zero only when a row got no value.

.. csv-table::
   :header: "Block", "Bench", "Limits from"

   "vco_core with bias and lo_buffer", "``vco_start``, bank extracted", "rows of ``signoff/pll.toml``, and ``vco_lo_swing`` from the LO swing of 1.0 V in the architecture's block table"
   "pfd", "``pfd`` (``benches/dev/pfd.sp``)", "rows of ``signoff/pll.toml``"
   "vi_window", "``vi_window``", "rows of ``signoff/pll.toml``"
   "pump_prop, pump_int", "``pump`` (``benches/dev/pump.sp``)", "±5% up/down match of pump_prop, architecture's block table"
   "div23", "``mmd`` (``benches/dev/mmd.sp``)", "N = 16, 30 and 31 at 2.6 GHz to within 0.01, the tolerance of the deck's own clock search, and the first cell at 3.0 GHz or more (architecture's block table)"
   "bias", "``bias`` (``benches/dev/bias.sp``)", "vref follower of 25 Ω or less sinking and sourcing 200 µA (architecture, Loop), vref noise of 20 nV/√Hz or less above 100 kHz (architecture, Blocks)"
   "lo_buffer", "``lo_buffer`` (``benches/dev/lo_buffer.sp``)", "50 fF or less per tank side, LO swing 1.0 V or more, duty 50 ± 3% (architecture's block table), at 0.45 V and at 0.3 V a side, the least tank swing that ``vco_swing`` allows"
   "vco_bank", "``bank`` of ``signoff/vco_bank.toml``, extracted", "``bank_q`` of the locked limits"

For the pumps we run ``benches/dev/pump.sp`` rather than the pump_trim bench. It takes under two minutes a corner against 4.2 minutes, and it judges the pumps' own currents. It feeds both pumps from 20 µA references and holds vp and vi, so it sees the pump cells alone, and the bias cell's spread is judged by bench bias. The integral pump's currents are printed but not judged, because the architecture sets no match for it. Its mismatch belongs to the static phase error row, whose offset bench is not built yet. The bias cell's supply current is printed and not judged, since its 0.5 mA is a budget at tt and ``--corner`` would hold a row to it at every crossing.

Results
-------

Every figure below comes from one run of ``make crossings`` on commit b81eb30, with the bank as its joined extraction and every other cell as its schematic. The whole target took 1826 s of CPU (30.4 minutes) and 16.1 minutes of wall time on two cores, sharing the machine with other runs. Each corner's run of ``crossings/pll.toml`` took 222 to 270 s of wall time and that of the bank 3 s.

ss_cold_low (ss, 1.14 V, −40 °C, wcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner was run by ``signoff sim crossings/pll.toml vco_start pfd vi_window pump mmd bias lo_buffer --corner ss_cold_low --samples 0 -j 2 --out build/crossings/pll-ss_cold_low`` and ``signoff sim crossings/vco_bank.toml bank --corner ss_cold_low --samples 0 -j 2 --out build/crossings/vco_bank-ss_cold_low``.

.. csv-table::
   :header: "Block", "Row", "Figure", "Limit", "Result", "Source"

   "vco_core, bias, lo_buffer", ``vco_startup``, 12.4 ns, ≤ 20 ns, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_swing``, 0.436 V, ≥ 0.6 V, miss, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_common_mode_corners``, 0.539 V, 0.35 to 0.65 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_lo_swing``, 0.355 V, ≥ 1 V, miss, "schematic, bank extracted"
   "pfd", ``pfd_reset_delay``, 261.8 ps, 150 to 300 ps, pass, "schematic"
   "pfd", ``pfd_late_lead``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_lag``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_clear_lead``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_lag``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_aligned``, 0, ≤ 0, pass, "schematic"
   "vi_window", ``vi_window_low_offset``, −0.545 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_high_offset``, 0.782 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_low``, 7.43 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_high``, 4.64 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_current``, 7.31 µA, ≤ 20 µA, pass, "schematic"
   "vi_window", ``vi_window_off``, 0, ≤ 0, pass, "schematic"
   "pump_prop", ``pump_prop_match``, 3.46 %, −5 to 5 %, pass, "schematic"
   "pump_prop", ``pump_prop_pulse_match``, 1.41 %, −5 to 5 %, pass, "schematic"
   "div23", ``div23_ratio_16``, 16, 15.99 to 16.01, pass, "schematic"
   "div23", ``div23_ratio_30``, 30, 29.99 to 30.01, pass, "schematic"
   "div23", ``div23_ratio_31``, 31, 30.99 to 31.01, pass, "schematic"
   "div23", ``div23_fmax``, 4.5 GHz, ≥ 3.0 GHz, pass, "schematic"
   "bias", ``bias_vref_sink``, 4826 Ω, ≤ 25 Ω, miss, "schematic"
   "bias", ``bias_vref_source``, 8.78 Ω, ≤ 25 Ω, pass, "schematic"
   "bias", ``bias_vref_noise``, 14.8 nV/√Hz, ≤ 20 nV/√Hz, pass, "schematic"
   "lo_buffer", ``lo_buffer_input``, 17.7 fF, ≤ 50 fF, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p``, 1.23 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n``, 1.23 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p``, 49.9 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n``, 49.9 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p_low_drive``, 1.19 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n_low_drive``, 1.19 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p_low_drive``, 52.5 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n_low_drive``, 52.3 %, 47 to 53 %, pass, "schematic"
   "vco_bank", ``bank_q``, 51.3, ≥ 40, pass, "extracted"

ff_hot_low (ff, 1.14 V, 125 °C, bcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner was run by ``signoff sim crossings/pll.toml vco_start pfd vi_window pump mmd bias lo_buffer --corner ff_hot_low --samples 0 -j 2 --out build/crossings/pll-ff_hot_low`` and ``signoff sim crossings/vco_bank.toml bank --corner ff_hot_low --samples 0 -j 2 --out build/crossings/vco_bank-ff_hot_low``.

.. csv-table::
   :header: "Block", "Row", "Figure", "Limit", "Result", "Source"

   "vco_core, bias, lo_buffer", ``vco_startup``, 8.05 ns, ≤ 20 ns, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_swing``, 0.829 V, ≥ 0.6 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_common_mode_corners``, 0.466 V, 0.35 to 0.65 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_lo_swing``, 1.19 V, ≥ 1 V, pass, "schematic, bank extracted"
   "pfd", ``pfd_reset_delay``, 163.7 ps, 150 to 300 ps, pass, "schematic"
   "pfd", ``pfd_late_lead``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_lag``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_clear_lead``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_lag``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_aligned``, 0, ≤ 0, pass, "schematic"
   "vi_window", ``vi_window_low_offset``, 1.78 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_high_offset``, −1.59 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_low``, 9.43 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_high``, 7.61 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_current``, 11.0 µA, ≤ 20 µA, pass, "schematic"
   "vi_window", ``vi_window_off``, 0, ≤ 0, pass, "schematic"
   "pump_prop", ``pump_prop_match``, −0.592 %, −5 to 5 %, pass, "schematic"
   "pump_prop", ``pump_prop_pulse_match``, −2.51 %, −5 to 5 %, pass, "schematic"
   "div23", ``div23_ratio_16``, 16, 15.99 to 16.01, pass, "schematic"
   "div23", ``div23_ratio_30``, 30, 29.99 to 30.01, pass, "schematic"
   "div23", ``div23_ratio_31``, 31, 30.99 to 31.01, pass, "schematic"
   "div23", ``div23_fmax``, 7.0 GHz, ≥ 3.0 GHz, pass, "schematic"
   "bias", ``bias_vref_sink``, 16.3 Ω, ≤ 25 Ω, pass, "schematic"
   "bias", ``bias_vref_source``, 11.5 Ω, ≤ 25 Ω, pass, "schematic"
   "bias", ``bias_vref_noise``, 22.3 nV/√Hz, ≤ 20 nV/√Hz, miss, "schematic"
   "lo_buffer", ``lo_buffer_input``, 21.4 fF, ≤ 50 fF, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p``, 1.19 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n``, 1.19 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p``, 50.1 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n``, 50.1 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p_low_drive``, 1.18 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n_low_drive``, 1.18 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p_low_drive``, 50.2 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n_low_drive``, 50.2 %, 47 to 53 %, pass, "schematic"
   "vco_bank", ``bank_q``, 49.1, ≥ 40, pass, "extracted"

tt_wcs (tt, 1.2 V, 27 °C, wcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner was run by ``signoff sim crossings/pll.toml vco_start pfd vi_window pump mmd bias lo_buffer --corner tt_wcs --samples 0 -j 2 --out build/crossings/pll-tt_wcs`` and ``signoff sim crossings/vco_bank.toml bank --corner tt_wcs --samples 0 -j 2 --out build/crossings/vco_bank-tt_wcs``.

.. csv-table::
   :header: "Block", "Row", "Figure", "Limit", "Result", "Source"

   "vco_core, bias, lo_buffer", ``vco_startup``, 9.86 ns, ≤ 20 ns, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_swing``, 0.622 V, ≥ 0.6 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_common_mode_corners``, 0.46 V, 0.35 to 0.65 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_lo_swing``, 1.25 V, ≥ 1 V, pass, "schematic, bank extracted"
   "pfd", ``pfd_reset_delay``, 211.2 ps, 150 to 300 ps, pass, "schematic"
   "pfd", ``pfd_late_lead``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_lag``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_clear_lead``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_lag``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_aligned``, 0, ≤ 0, pass, "schematic"
   "vi_window", ``vi_window_low_offset``, −0.278 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_high_offset``, 0.519 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_low``, 8.99 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_high``, 6.85 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_current``, 8.95 µA, ≤ 20 µA, pass, "schematic"
   "vi_window", ``vi_window_off``, 0, ≤ 0, pass, "schematic"
   "pump_prop", ``pump_prop_match``, 0.235 %, −5 to 5 %, pass, "schematic"
   "pump_prop", ``pump_prop_pulse_match``, −1.75 %, −5 to 5 %, pass, "schematic"
   "div23", ``div23_ratio_16``, 16, 15.99 to 16.01, pass, "schematic"
   "div23", ``div23_ratio_30``, 30, 29.99 to 30.01, pass, "schematic"
   "div23", ``div23_ratio_31``, 31, 30.99 to 31.01, pass, "schematic"
   "div23", ``div23_fmax``, 6.0 GHz, ≥ 3.0 GHz, pass, "schematic"
   "bias", ``bias_vref_sink``, 758.1 Ω, ≤ 25 Ω, miss, "schematic"
   "bias", ``bias_vref_source``, 10.2 Ω, ≤ 25 Ω, pass, "schematic"
   "bias", ``bias_vref_noise``, 17.1 nV/√Hz, ≤ 20 nV/√Hz, pass, "schematic"
   "lo_buffer", ``lo_buffer_input``, 21.1 fF, ≤ 50 fF, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p``, 1.26 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n``, 1.26 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p``, 49.7 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n``, 49.7 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p_low_drive``, 1.25 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n_low_drive``, 1.25 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p_low_drive``, 50.1 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n_low_drive``, 50.0 %, 47 to 53 %, pass, "schematic"
   "vco_bank", ``bank_q``, 54.5, ≥ 40, pass, "extracted"

tt_bcs (tt, 1.2 V, 27 °C, bcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner was run by ``signoff sim crossings/pll.toml vco_start pfd vi_window pump mmd bias lo_buffer --corner tt_bcs --samples 0 -j 2 --out build/crossings/pll-tt_bcs`` and ``signoff sim crossings/vco_bank.toml bank --corner tt_bcs --samples 0 -j 2 --out build/crossings/vco_bank-tt_bcs``.

.. csv-table::
   :header: "Block", "Row", "Figure", "Limit", "Result", "Source"

   "vco_core, bias, lo_buffer", ``vco_startup``, 7.17 ns, ≤ 20 ns, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_swing``, 0.836 V, ≥ 0.6 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_common_mode_corners``, 0.48 V, 0.35 to 0.65 V, pass, "schematic, bank extracted"
   "vco_core, bias, lo_buffer", ``vco_lo_swing``, 1.27 V, ≥ 1 V, pass, "schematic, bank extracted"
   "pfd", ``pfd_reset_delay``, 182.5 ps, 150 to 300 ps, pass, "schematic"
   "pfd", ``pfd_late_lead``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_lag``, 1, ≥ 1, pass, "schematic"
   "pfd", ``pfd_late_clear_lead``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_lag``, 0, ≤ 0, pass, "schematic"
   "pfd", ``pfd_late_clear_aligned``, 0, ≤ 0, pass, "schematic"
   "vi_window", ``vi_window_low_offset``, −0.115 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_high_offset``, 0.235 mV, −20 to 20 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_low``, 9.04 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_hysteresis_high``, 6.52 mV, ≥ 2 mV, pass, "schematic"
   "vi_window", ``vi_window_current``, 10.6 µA, ≤ 20 µA, pass, "schematic"
   "vi_window", ``vi_window_off``, 0, ≤ 0, pass, "schematic"
   "pump_prop", ``pump_prop_match``, 0.235 %, −5 to 5 %, pass, "schematic"
   "pump_prop", ``pump_prop_pulse_match``, −1.82 %, −5 to 5 %, pass, "schematic"
   "div23", ``div23_ratio_16``, 16, 15.99 to 16.01, pass, "schematic"
   "div23", ``div23_ratio_30``, 30, 29.99 to 30.01, pass, "schematic"
   "div23", ``div23_ratio_31``, 31, 30.99 to 31.01, pass, "schematic"
   "div23", ``div23_fmax``, 6.5 GHz, ≥ 3.0 GHz, pass, "schematic"
   "bias", ``bias_vref_sink``, 15.3 Ω, ≤ 25 Ω, pass, "schematic"
   "bias", ``bias_vref_source``, 9.21 Ω, ≤ 25 Ω, pass, "schematic"
   "bias", ``bias_vref_noise``, 18.5 nV/√Hz, ≤ 20 nV/√Hz, pass, "schematic"
   "lo_buffer", ``lo_buffer_input``, 19.8 fF, ≤ 50 fF, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p``, 1.26 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n``, 1.26 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p``, 49.8 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n``, 49.7 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_p_low_drive``, 1.25 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_swing_n_low_drive``, 1.25 V, ≥ 1 V, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_p_low_drive``, 50.1 %, 47 to 53 %, pass, "schematic"
   "lo_buffer", ``lo_buffer_duty_n_low_drive``, 50.1 %, 47 to 53 %, pass, "schematic"
   "vco_bank", ``bank_q``, 52.2, ≥ 40, pass, "extracted"

Figures printed but not judged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from the same runs.

.. csv-table::
   :header: "Figure", "ss_cold_low", "ff_hot_low", "tt_wcs", "tt_bcs", "Bench"

   "Beta multiplier branch current", 3.32 µA, 8.22 µA, 4.50 µA, 5.82 µA, bias
   "VCO tail current (copy of the tail device)", 0.91 mA, 2.24 mA, 1.25 mA, 1.61 mA, bias
   "Supply current of the bias cell (0.5 mA budget at tt)", 270 µA, 650 µA, 366 µA, 470 µA, bias
   "clk_div swing with the tank driving the LO buffer", 0.13 V, 1.20 V, 1.27 V, 1.28 V, vco_start
   "pump_int up against down current at code 8, vlo / vmid / vhi", "1.2 / 0.2 / −1.7%", "4.1 / −1.2 / −3.8%", "1.7 / 0.1 / −2.0%", "1.7 / 0.1 / −2.0%", pump
   "pump_prop up / down current at code 24, held, 20 µA reference", 976 / 943 µA, 1008 / 1014 µA, 1000 / 997 µA, 1000 / 997 µA, pump

Misses and their causes
-----------------------

Five rows were missed, at three of the four corners, and tt_bcs met every row. No run crashed.

- ``vco_swing`` and ``vco_lo_swing`` at ss_cold_low. The tank settles at 0.436 V differential peak, and with 0.22 V a side the LO buffer no longer switches (lo_p 0.355 V, clk_div 0.13 V), so the synthesizer has no LO and no divider clock at this corner. The tail current follows the beta multiplier, whose branch current falls to 3.32 µA at −40 °C with wcs resistors, so the tail carries 0.91 mA. A tail reference raised by half restored 0.669 V and full LO swing in a scratch run, but at tt the tail would run out of headroom. No fix has been made (``doc/failures/vco-swing-ss_cold_low.rst``).
- ``bias_vref_sink`` at ss_cold_low (4826 Ω) and tt_wcs (758 Ω). The vref follower sinks against a fixed sink of 46 bias units, which comes to 153 and 207 µA there, and its output resistance passes 25 Ω at 144 and 190 µA sunk. The trim's two pump units scale with the same bias unit, so the follower still holds the trim current, and the pump_trim bench run by hand at tt_wcs meets both rows (−0.19% and −1.43%). No fix has been made, because more sink units would take the bias cell past its 0.5 mA budget at tt (``doc/failures/bias-vref-sink-cold.rst``).
- ``bias_vref_noise`` at ff_hot_low (22.3 nV/√Hz). The bias bench is a development deck that CI does not run, and at ss_hot it gives 21.3 nV/√Hz as well (``signoff sim crossings/pll.toml bias --corner ss_hot``, run folder build/runs/bias_before). About 18 nV/√Hz of it is the follower amplifier's own noise at 125 °C. A 28 pF filter capacitor met the target at every corner run but slowed the precharge, and a 4 MΩ filter resistor was not enough, so neither was kept (``doc/failures/bias-vref-noise-hot.rst``).

The lo_buffer duty at 0.3 V a side comes closest to its limit at ss_cold_low (52.5% against 53%), and the divider's first cell still counts at 4.5 GHz there against 3.0 GHz.

Changes to the benches
----------------------

In the first run of the target the pfd bench stopped at ss_cold_low before its transient, because the operating point of its five PFDs needs more than the default 100 Newton iterations with slow cold transistors (``doc/failures/pfd-bench-cold-operating-point.rst``). The deck now sets ``.option itl1=400``. At ss_cold_low it then meets all six pfd rows (reset delay 261.8 ps). At tt, ss_hot and ff_cold the 21 printed figures of the deck are the same as without the option, except two at ff_cold that differ in their last digit (``signoff sim signoff/pll.toml pfd``, run folders build/runs/pfd_tt, pfd_ss_hot and pfd_ff_cold).

The vco_start deck now also prints the swings of lo_p and clk_div, which row ``vco_lo_swing`` of ``crossings/pll.toml`` judges. The new measures come after the transient, and its rows at tt, ss_hot and ff_cold still hold (startup 8.28, 12.53 and 6.76 ns). The LO swings there are 1.26, 1.19 and 1.32 V (``signoff sim signoff/pll.toml vco_start --samples 0``, run folders build/runs/vco_start_tt, vco_start_ss_hot and vco_start_ff_cold).

The bench pump_trim, run by hand at ss_cold_low, found no operating point either, and more Newton iterations do not help there. It converges with the PFD's state nodes set by ``.ic``, as in the loop bench, but the deck has not been changed (``doc/failures/pump-trim-bench-cold-operating-point.rst``).

What was not run
----------------

- The rows with mismatch samples (``vco_common_mode``, ``vco_imbalance``), since every run uses ``--samples 0``.
- The model, loop and lock benches, which are not the shortest bench of any block, and the spur and offset benches, which are not built.
- The pump_trim bench at ff_hot_low and tt_bcs. It was run by hand at tt_wcs (met) and at ss_cold_low (no operating point).
- The development decks vco_tune, pump_offset, pump_enable and loop_mixed.
- The logic and reset benches, which have no analog corner, and the controller's flow.
- Other crossings of the ranges, such as ff at 125 °C with 1.26 V or ss at −40 °C with 1.26 V.
