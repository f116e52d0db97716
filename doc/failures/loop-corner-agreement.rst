Model and transistor loop disagree at ss_hot (loop)
===================================================

The loop bench compares the model's response to a 100 ps reference offset with ten reference cycles of the whole loop on transistors. In the CI runs of commits a7ebd75 and bf61b14 the two differed by 47.6 and 44.1% at ss_hot, and by 10 to 24% at tt and ff_cold, moving by more than 10 points with shifts of the fitted tuning table under 0.5 MHz. We first read this as a wrong oscillator gain in the fit at ss_hot. That does not hold: the fitted gain agrees with the transistor oscillator within 5%, and the disagreement has two other causes.

Preset off the locked frequency
-------------------------------

The ten-cycle run starts from a vi preset read off the fitted table, and at ss_hot the transistor oscillator inside the pll level runs below that table, so the phase drifts from the first cycle whatever the offset. Scratch runs at ss_hot on the loop bench's own fit of band 5 (vi 0.635 V, vp 0.564 V, pumps disabled) gave:

- 2400.3 MHz in the VCO deck of the fit (``benches/model/vco.sp``) held at that point for 300 ns, against 2397.5 MHz from the fitted table, so the staircase's 8 ns plateaus read about 2.8 MHz low;
- 2394.9 MHz in the pll level at the same point, 5.4 MHz below the VCO deck. The pumps (on or off), the divider (the whole mmd or one div23), the band bits (tie cells or inverters), the vi window and the supplies do not move it.

The difference is the varactor gate bias vgate. The bias cell sets it from a varactor replica through 2 MOhm with 10 pF, a 20 us time constant. As the tank's swing grows after the kick, the varactor gates draw charge from that 10 pF, and vgate falls to 0.991 V in the VCO deck and 1.012 V in the pll deck (1.018 V at the operating point, 1.022 V at the replica), and stays there for far longer than any of our runs. vgate moves the tank by about −260 MHz/V, so the two decks sit 5.5 MHz apart. Holding pre high for the first 25 ns, as the controller does for 128 cycles after enable, did not remove it (0.998 and 1.017 V), because the replica itself is a weak source. Together these leave the preset about 2.6 MHz below the locked frequency at ss_hot, which drifts the phase by up to 8 ps a cycle, as much as the loop's own correction of a 100 ps offset.

The loop bench now takes the transistor response as half the difference of a run with the reference 100 ps late and one with it 100 ps early, both started from the same state in one ngspice session, and treats the model the same way. The drift is common to both runs and drops out. On the loop bench's own fit at ss_hot (``python3 -m wicktail.loop_bench --corner ss_hot``, schematic with the bank extracted) the half difference was −100, −88.5, −71.0, −52.5, −36.0, −22.8, −12.9, −5.9, −1.0 and +2.4 ps against the model's −100, −89.7, −76.0, −62.1, −49.5, −38.6, −29.3, −21.5, −15.1 and −9.9 ps, a difference of 16.4% (the mean of the two runs, the drift, rose to 8 ps by the seventh cycle). The fitted table itself is not corrected for vgate's state, so it reads a few MHz high against the oscillator after its bias has settled. That stays open in ``signoff/pending`` (vgate_startup_state).

PFD and pumps steeper near zero error
-------------------------------------

What remains is a loop gain that grows as the error shrinks. With ideal edges and vp and vi held, the transistor bias, PFD and pumps at ss_hot gave 1.62 times (proportional) and 1.82 times (integral) the charge per cycle of unit current times phase error within ±20 ps, 1.3 to 1.5 times at 50 to 100 ps and about 1.0 beyond 200 ps, and 1.36 and 1.48 times at tt. The PFD's output drivers are the cause, and their fix and the row that holds it are in ``pfd-charge-gain.rst``.

Sign of the correction
----------------------

In the CI run of commit 68fb714 the ten cycles at ff_cold with the reference late gave −100, −96, −87, −77, −67, −59, −51, −44, −37 and −31 ps. The preset's drift of several ps a cycle, and a small change in the first cycle, left the fitted gain of that run alone under the threshold, so lock_sign read 0 although the half difference corrects the offset by about 12% a cycle. correction_sign is now read from the half difference, where the drift cancels, and is −1 whenever either run on its own pushes its error further.
