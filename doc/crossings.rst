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

   "vco_core with bias and lo_buffer", "``vco_amplitude``, bank extracted", "rows of ``signoff/pll.toml`` at the tail code that the amplitude step reaches"
   "swing_detect", "``swing_detect``", "rows of ``signoff/pll.toml``"
   "pfd", "``pfd`` (``benches/dev/pfd.sp``)", "rows of ``signoff/pll.toml``"
   "vi_window", "``vi_window``", "rows of ``signoff/pll.toml``"
   "pump_prop, pump_int", "``pump`` (``benches/dev/pump.sp``)", "±5% up/down match of pump_prop, architecture's block table"
   "div23", "``mmd`` (``benches/dev/mmd.sp``)", "N = 16, 30 and 31 at 2.6 GHz to within 0.01, the tolerance of the deck's own clock search, and the first cell at 3.0 GHz or more (architecture's block table)"
   "bias", "``bias`` (``benches/dev/bias.sp``)", "vref follower of 25 Ω or less sinking and sourcing 200 µA (architecture, Loop), vref noise of 20 nV/√Hz or less above 100 kHz (architecture, Blocks), the tail code ratio, the tail's settling with the bypass and the tail gate noise"
   "lo_buffer", "``lo_buffer`` (``benches/dev/lo_buffer.sp``)", "50 fF or less per tank side, LO swing 1.0 V or more, duty 50 ± 3% (architecture's block table), at 0.45 V and at 0.3 V a side, the least tank swing that ``vco_swing`` allows"
   "vco_bank", "``bank`` of ``signoff/vco_bank.toml``, extracted", "``bank_q`` of the locked limits"

For the pumps we run ``benches/dev/pump.sp`` rather than the pump_trim bench. It takes under two minutes a corner against 4.2 minutes, and it judges the pumps' own currents. It feeds both pumps from 20 µA references and holds vp and vi, so it sees the pump cells alone, and the bias cell's spread is judged by bench bias. The integral pump's currents are printed but not judged, because the architecture sets no match for it. Its mismatch belongs to the static phase error row and its offset bench. The bias cell's supply current is printed and not judged, since its 0.5 mA is a budget at tt and ``--corner`` would hold a row to it at every crossing.

Results
-------

Every figure below comes from one run of ``make crossings`` on the tree of commit a7ebd75, with the bank as its joined extraction and every other cell as its schematic. The whole target took 74.6 minutes of CPU and 50.2 minutes of wall time on two cores (``/usr/bin/time``), sharing the machine with a CI run, most of it the amplitude step at ss_cold_low (1599 s of wall time for that corner's pll runs), which steps the tail code three times. Each corner has its own run of ``crossings/pll.toml`` (``signoff sim crossings/pll.toml vco_amplitude swing_detect pfd vi_window pump mmd bias lo_buffer --corner C --samples 0 -j 2``) and of ``crossings/vco_bank.toml``. The table gives each row's worst figure at each corner, as ``build/crossings/results.md`` of that run lists it.

The oscillator is judged at the tail code that the amplitude step reaches (bench ``vco_amplitude``, kit flops standing for the controller's step). The shipped controller has no such step and holds code 0, at which the synthesizer fails at ss_cold_low. It reaches code 0 at ff_hot_low, tt_wcs and tt_bcs and code 3 at ss_cold_low, where the tank then swings 0.688 V and lo_p 1.21 V. The swing detector's rows come from its own bench (``swing_detect``). The bias rows cover the tail code, the filtered tail gate and the vref follower.

.. csv-table::
   :header: "Row", "Limit", "ss_cold_low", "ff_hot_low", "tt_wcs", "tt_bcs", "Unit"

   "Start-up from a 2 fC kick to 90% of the swing at the start code, band 9, real bias and LO buffer (schematic, bank extracted)", "at most 20", "12.859", "8.055", "10.304", "7.1858", "ns"
   "Differential peak swing of the tank at the tail code reached, band 9 (schematic, bank extracted)", "at least 0.6", "0.68824", "0.82244", "0.72716", "0.82283", "V"
   "Swing detector passing at the tail code reached, 1 when it does (schematic, bank extracted)", "at least 1", "1", "1", "1", "1", ""
   "Mean tank common mode while oscillating (schematic, bank extracted)", "at least 0.35, at most 0.65", "0.54155", "0.46507", "0.46205", "0.4793", "V"
   "Swing of lo_p into 150 fF with the oscillator driving the LO buffer at the tail code reached, band 9 (schematic, bank extracted)", "at least 1", "1.2091", "1.1865", "1.2576", "1.2661", "V"
   "Width of the up and dn pulses with ref and div aligned, longer than the pumps' turn-on (schematic)", "at least 150, at most 300", "261.77", "163.71", "211.19", "182.53", "ps"
   "late set in the cycle after div leads ref by 3 ns (schematic)", "at least 1", "1", "1", "1", "1", ""
   "late set in the cycle after div lags ref by 3 ns (schematic)", "at least 1", "1", "1", "1", "1", ""
   "late clear with div 0.5 ns ahead of ref (schematic)", "at most 0", "0", "0", "0", "0", ""
   "late clear with div 0.5 ns behind ref (schematic)", "at most 0", "0", "0", "0", "0", ""
   "late clear with ref and div aligned (schematic)", "at most 0", "0", "0", "0", "0", ""
   "vi at which low sets, less the vlo tap, on a slow ramp through the integral node (schematic)", "at least -20, at most 20", "-0.469", "1.6771", "-0.1798", "-0.2564", "mV"
   "vi at which high sets, less the vhi tap (schematic)", "at least -20, at most 20", "0.7572", "-1.5082", "0.4541", "0.2557", "mV"
   "Hysteresis of the low comparator (schematic)", "at least 2", "7.3423", "9.4911", "8.8749", "9.1474", "mV"
   "Hysteresis of the high comparator (schematic)", "at least 2", "4.6122", "7.7252", "6.8046", "6.6289", "mV"
   "Supply current of the vi window (schematic)", "at most 20", "7.3027", "10.952", "8.9456", "10.604", "uA"
   "low and high stay 0 with en = 0 (schematic)", "at most 0", "0", "0", "0", "0", ""
   "Differential peak at which ok sets, 2.44 GHz around a 0.5 V common mode with the tank's 2f0 common-mode ripple (3% of the differential amplitude), to 2 mV (schematic)", "at least 0.6175, at most 0.6825", "0.65103", "0.64457", "0.6588", "0.64615", "V"
   "Capacitance on the larger tank side at 2.44 GHz, wire estimate included (schematic)", "at most 10", "6.6826", "5.9216", "6.7061", "5.91", "fF"
   "Supply current with en high, with and without a swing (schematic)", "at most 50", "21.872", "26.947", "22.367", "26.751", "uA"
   "Time to a settled ok after en rises and after the swing steps 30 mV across the threshold either way (schematic)", "at most 300", "114.13", "95.558", "97.423", "87.109", "ns"
   "ok stays 0 with en = 0 and a 1 V swing (schematic)", "at most 0", "0", "0", "0", "0", ""
   "Mean division over four output periods at 2.6 GHz, N = 16 (schematic)", "at least 15.99, at most 16.01", "16", "16", "16", "16", ""
   "Mean division over four output periods at 2.6 GHz, N = 30 (schematic)", "at least 29.99, at most 30.01", "30", "30", "30", "30", ""
   "Mean division over four output periods at 2.6 GHz, N = 31 (schematic)", "at least 30.99, at most 31.01", "31", "31", "31", "31", ""
   "Highest clock on a 0.5 GHz grid that N = 16 still counts, first cell at 3.0 GHz or more (schematic)", "at least 3e+09", "4.5e+09", "7e+09", "6e+09", "6.5e+09", "Hz"
   "Output resistance of the vref follower sinking 200 uA, 25 Ohm or less (schematic)", "at most 25", "6.3406", "12.079", "7.4319", "6.6177", "Ohm"
   "Output resistance of the vref follower sourcing 200 uA, 25 Ohm or less (schematic)", "at most 25", "5.0062", "8.8072", "5.9893", "5.584", "Ohm"
   "Noise of vref at 100 kHz, 20 nV/rtHz or less (schematic)", "at most 20", "11.802", "18.018", "13.382", "15.148", "nV/rtHz"
   "Tail current at code 3 over code 0 in a copy of the VCO tail, 1.6 by the unit count (schematic)", "at least 1.5, at most 1.7", "1.6377", "1.5317", "1.64", "1.6113", ""
   "Tail current within 2% after a code step from 0 to 3 with tail_bypass high (schematic)", "at most 200", "163.76", "72.775", "116.18", "79.108", "ns"
   "Largest tail current change after tail_bypass falls, to the end of the run (schematic)", "at least -1, at most 1", "0.28345", "-0.7245", "0.24289", "0.25838", "%"
   "Noise of vbias_tail against vdd at 1 MHz, code 0, filter in (schematic)", "at most 5", "1.519", "3.5798", "2.3215", "3.3126", "nV/rtHz"
   "Input capacitance on one tank side, 50 fF or less (schematic)", "at most 50", "17.738", "21.374", "21.06", "19.767", "fF"
   "LO swing of lo_p into 150 fF, 0.45 V drive a side (schematic)", "at least 1", "1.2269", "1.1856", "1.2647", "1.2645", "V"
   "LO swing of lo_n into 150 fF, 0.45 V drive a side (schematic)", "at least 1", "1.2267", "1.1856", "1.2647", "1.2645", "V"
   "Duty cycle of lo_p, 0.45 V drive a side (schematic)", "at least 47, at most 53", "49.914", "50.076", "49.741", "49.781", "%"
   "Duty cycle of lo_n, 0.45 V drive a side (schematic)", "at least 47, at most 53", "49.853", "50.097", "49.71", "49.741", "%"
   "LO swing of lo_p into 150 fF, 0.3 V drive a side (schematic)", "at least 1", "1.1932", "1.1785", "1.254", "1.2536", "V"
   "LO swing of lo_n into 150 fF, 0.3 V drive a side (schematic)", "at least 1", "1.1913", "1.1785", "1.254", "1.2536", "V"
   "Duty cycle of lo_p, 0.3 V drive a side (schematic)", "at least 47, at most 53", "52.526", "50.208", "50.056", "50.086", "%"
   "Duty cycle of lo_n, 0.3 V drive a side (schematic)", "at least 47, at most 53", "52.282", "50.219", "50.046", "50.066", "%"
   "Up against down current of pump_prop at code 24, vp at vmid, held (schematic)", "at least -5, at most 5", "3.4581", "-0.59166", "0.23515", "0.23515", "%"
   "Up against down charge of pump_prop at code 24 in 1 ns pulses, vp at vmid (schematic)", "at least -5, at most 5", "1.3753", "-2.5655", "-1.7927", "-1.8624", "%"
   "Quality factor of the bank's differential admittance at 2.44 GHz, band 15 (every capacitor in), vp and vi at vmid, vgate at its bias (extracted bank)", "at least 40", "51.315", "49.174", "54.562", "52.27", ""

Misses and their causes
-----------------------

No row was missed at the code that the stand-in step reached, and no run crashed.

In the run on the tree of commit 743c474 the swing detector still read low at ss_cold_low at code 3, with the tank at 0.688 V. The tank's common mode dips at each peak of the swing, which the detector's pair sees, and the detector's bench drove a pure sine; the bench now carries that ripple and the replica offset is set with it (``doc/failures/swing_detect-tank-common-mode.rst``). At code 3 the detector now passes there.

The rows that were missed in the runs before are met. The tank at ss_cold_low had 0.436 V with a fixed tail (``doc/failures/vco-swing-ss_cold_low.rst``), the vref follower had 4826 Ω sinking at ss_cold_low and 758 Ω at tt_wcs (``doc/failures/bias-vref-sink-cold.rst``), and vref had 22.3 nV/√Hz at ff_hot_low (``doc/failures/bias-vref-noise-hot.rst``).

Changes to the benches
----------------------

In the first run of the target the pfd bench stopped at ss_cold_low before its transient, because the operating point of its five PFDs needs more than the default 100 Newton iterations with slow cold transistors (``doc/failures/pfd-bench-cold-operating-point.rst``). The deck now sets ``.option itl1=400``. At ss_cold_low it then meets all six pfd rows (reset delay 261.8 ps). At tt, ss_hot and ff_cold the 21 printed figures of the deck are the same as without the option, except two at ff_cold that differ in their last digit (``signoff sim signoff/pll.toml pfd``, run folders build/runs/pfd_tt, pfd_ss_hot and pfd_ff_cold).

The start-up, swing, common-mode and LO rows of the oscillator moved from vco_start to the amplitude-step bench ``vco_amplitude``, which judges them at the tail code reached. vco_start keeps the two rows with mismatch samples.

The bench pump_trim, run by hand at ss_cold_low, found no operating point either, and more Newton iterations do not help there. The deck now sets the PFD's state nodes by ``.ic``, as the loop benches do, and reads R and the unit current at the operating point of its transient (``doc/failures/pump-trim-bench-cold-operating-point.rst``). Run alone at ss_cold_low on a later tree than the table above (``signoff sim crossings/pll.toml pump_trim --corner ss_cold_low --samples 0 -j 1``, schematic, 5.3 minutes of CPU), it meets both rows, with trim_up at 0.854% and trim_dn at 1.794%.

What was not run
----------------

- The rows with mismatch samples (``vco_common_mode``, ``vco_imbalance``), since every run uses ``--samples 0``. The swing detector has no mismatch row yet.
- The model, loop and lock benches, which are not the shortest bench of any block, and the spur and offset benches, which judge the loop's pumps rather than a block.
- The pump_trim bench at ff_hot_low and tt_bcs. It was run by hand at tt_wcs (met, with the deck before the ``.ic`` change) and at ss_cold_low (met, above).
- The development decks vco_tune, pump_offset, pump_enable and loop_mixed.
- The logic and reset benches, which have no analog corner, and the controller's flow.
- Other crossings of the ranges, such as ff at 125 °C with 1.26 V or ss at −40 °C with 1.26 V.
