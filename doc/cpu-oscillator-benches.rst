CPU time of the oscillator benches
==================================

The four benches around the oscillator (spur, swing_detect, vco_amplitude and vco_start) took about 6 CPU-minutes a corner together in CI. Every one of them is a transistor deck whose time goes into device evaluation at a step limit, so we looked for simulation that no figure reads, for runs that reload the kit's models, and for steps finer than a figure needs. The rows, their samples and their limits are unchanged.

Changes
-------

- spur. The VCO gain run used the model bench's deck (``benches/model/vco.sp``) with its delay section at the default 40 ns, which the spur bench never reads. It is now 1 ns, as in the loop bench's scan. Run by hand at tt, the section had taken 30 of the run's 64 s.
- swing_detect. The bisection and the en-low run step at up to 40 ps instead of 24 ps. Both sources are moved with alter instead of two alterparam and reset pairs, since every reset reads the kit's models again. The falling and rising windows are 60 ns instead of 100 ns, because those responses took 25 ns or less. The response run keeps 24 ps, since 40 ps moved the time from en by 0.08 ns at tt and the model bench fits its ok delay to that time. The model bench runs this deck once a corner as well, so it gains the same cut.

Comparison
----------

Every run below was ``taskset -c 7 signoff sim -j 1 --out DIR signoff/pll.toml BENCH --corner C`` under ``/usr/bin/time -v`` (user plus system time), on one core of a machine shared with other work. The runs before were on a clean copy of the tree of commit 45b3ca6 and those after on the tree of commit 013d89d. Each pair of swing_detect and vco_start ran back to back, while the spur runs after came about ten minutes after their pairs, which had tried the shorter first plateau below. At ss_hot and ff_cold swing_detect ran with ``--samples 0``, since CI samples its mismatch at tt alone. Every figure is from the schematic, with the bank extracted in spur.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU before (s)
     - CPU after (s)
   * - spur
     - tt
     - 113.6
     - 76.4
   * - spur
     - ss_hot
     - 95.9
     - 71.1
   * - spur
     - ff_cold
     - 105.3
     - 87.1
   * - swing_detect, with ten samples
     - tt
     - 200.6
     - 125.2
   * - swing_detect
     - ss_hot
     - 39.7
     - 28.3
   * - swing_detect
     - ff_cold
     - 44.4
     - 28.8
   * - vco_start, ten samples, reading from 12 ns (not adopted)
     - tt
     - 121.6
     - 90.1

vco_amplitude, unchanged, took 78.2, 135.2 and 105.2 s at tt, ss_hot and ff_cold in the same session. With it, the four benches as CI runs them (samples at tt alone) took 1040 s before and 826 s after, a cut of 21%. The vco_start change below was not adopted, so the cut that stands is 858 s against 1040, about 18%, with vco_start at its run before in both.

The judged figures before and after:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Before
     - After
   * - reference_spur (dBc)
     - tt, ss_hot, ff_cold
     - −50.23, −46.97, −51.58
     - unchanged, as are Kvp, Kvi and the skew found
   * - swing_threshold (V)
     - tt, ss_hot, ff_cold
     - 0.651472, 0.639400, 0.663283
     - 0.651446, 0.639380, 0.663272
   * - swing_threshold_mismatch (V)
     - tt, samples 1 to 10
     - 0.652974, 0.640608, 0.677464, 0.700239, 0.691178, 0.598139, 0.671293, 0.584352, 0.531042, 0.628566
     - 0.652949, 0.640587, 0.677430, 0.700187, 0.691128, 0.598127, 0.671261, 0.584347, 0.531041, 0.628537
   * - swing_threshold_sigma (V)
     - tt
     - 0.053326
     - 0.053310
   * - swing_load (fF)
     - tt, ss_hot, ff_cold
     - 6.30798, 6.65537, 5.97511
     - unchanged
   * - swing_current (µA)
     - tt, ss_hot, ff_cold
     - 24.314, 21.600, 27.604
     - 24.298, 21.572, 27.599
   * - swing_ok_time (ns)
     - tt, ss_hot, ff_cold
     - 92.231, 131.43, 63.177
     - unchanged
   * - swing_off
     - tt, ss_hot, ff_cold
     - 0
     - 0
   * - vco_common_mode (V)
     - tt, samples 1 to 10
     - 0.46380, 0.46559, 0.46181, 0.46005, 0.46120, 0.46854, 0.46397, 0.46108, 0.46604, 0.46298
     - 0.46416, 0.46591, 0.46213, 0.46040, 0.46147, 0.46892, 0.46434, 0.46137, 0.46647, 0.46328
   * - vco_imbalance (mV)
     - tt, samples 1 to 10
     - 0.037, 0.021, 0.019, 0.010, 0.013, 0.102, 0.007, 0.068, 0.013, 0.004
     - 0.063, 0.070, 0.084, 0.128, 0.108, 0.149, 0.130, 0.244, 0.116, 0.127

The threshold rows move by 0.05 mV at most and the mismatch rows still miss as before (five samples outside, and both rows still listed as pending). The swing detector's figures that the model bench fits (threshold and ok delay) move by 0.004% and not at all. We did not adopt the shorter vco_start run. Read from 12 ns the common mode moved by 0.4 mV at most, but the imbalance read 0.03 to 0.18 mV higher, because the tank's differential level is still settling there. The figures that vco_start prints without a row moved too: the swing read over 12 to 17 ns was 3 to 13 mV higher (0.691 to 0.737 V against 0.678 to 0.734 V over 18 to 24 ns), the frequency 2.5 to 3.1 MHz higher, and the start-up time, which is timed to 90% of that swing, one tank cycle (0.4 ns) later in samples 1 and 2. A bench that reads the tank before it settles saves 31 s in CI, which is not worth the settled reading, so vco_start still reads from 18 ns and ends at 24 ns.

Tried and not adopted
---------------------

- A first plateau of 20 ns instead of 30 ns in the spur bench's VCO gain run left the spur within 0.07 dB at every corner, but moved Kvi by 1.8% and Kvp by 0.8% at ss_hot, where the tank starts last.
- Steps of up to 40 ps in the swing detector's response run (see above).
- KLU in the swing detector deck gave the same figures and no saving, since device evaluation is nearly all of its time.
- vco_amplitude looked for the held swing from 40 ns instead of 60 ns, but at tt the window from 20 to 40 ns was not within 1 mV of the one before, so the run still ended at 60 ns. By hand at tt the deck spent 69 of its 78 s loading devices over 9216 time points at the 8 ps limit, and about 1 s in the operating point, so it is left as it was.

Not changed here
----------------

The pump run of the spur bench (the offset deck's spur mode) computes the same operating point for each of its three transients, about 1100 iterations each, a quarter of the deck's iterations at tt. The offset deck is not part of these benches, so it is left to that deck. vco_amplitude was not run again, since it is unchanged.
