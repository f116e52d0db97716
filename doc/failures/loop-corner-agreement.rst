Model and transistor loop disagree at ss_hot (loop)
===================================================

The loop bench compares the model's response to a 100 ps reference offset with ten reference cycles of the whole loop on transistors. In the CI runs of commits a7ebd75 and bf61b14 the two differed by 47.6 and 44.1% at ss_hot, and by 10 to 24% at tt and ff_cold, moving by more than 10 points with shifts of the fitted tuning table under 0.5 MHz. We first read this as a wrong oscillator gain in the fit at ss_hot. That does not hold: the fitted gain agrees with the transistor oscillator within 5%, and the disagreement has two other causes.

Preset off the locked frequency
-------------------------------

The ten-cycle run starts from a vi preset read off the fitted table, and at ss_hot the transistor oscillator inside the pll level runs below that table, so the phase drifts from the first cycle whatever the offset. Scratch runs at ss_hot on the loop bench's own fit of band 5 (vi 0.635 V, vp 0.564 V, pumps disabled) gave:

- 2400.3 MHz in the VCO deck of the fit (``benches/model/vco.sp``) held at that point for 300 ns, against 2397.5 MHz from the fitted table, so the staircase's 8 ns plateaus read about 2.8 MHz low;
- 2394.9 MHz in the pll level at the same point, 5.4 MHz below the VCO deck. The pumps (on or off), the divider (the whole mmd or one div23), the band bits (tie cells or inverters), the vi window and the supplies do not move it.

The difference is the varactor gate bias vgate. The bias cell sets it from a varactor replica through 2 MOhm with 10 pF, a 20 us time constant. As the tank's swing grows after the kick, the varactor gates draw charge from that 10 pF, and vgate falls to 0.991 V in the VCO deck and 1.012 V in the pll deck (1.018 V at the operating point, 1.022 V at the replica), and stays there for far longer than any of our runs. vgate moves the tank by about −260 MHz/V, so the two decks sit 5.5 MHz apart. Holding pre high for the first 25 ns, as the controller does for 128 cycles after enable, did not remove it (0.998 and 1.017 V), because the replica itself is a weak source. Together these leave the preset about 2.6 MHz below the locked frequency at ss_hot, which drifts the phase by up to 8 ps a cycle, as much as the loop's own correction of a 100 ps offset.

The loop bench then took the transistor response as half the difference of a run with the reference 100 ps late and one with it 100 ps early, both started from the same state in one ngspice session, and treated the model the same way. The drift is common to both runs and drops out. It now runs the late run alone and gives the model the measured drift (last section). On the loop bench's own fit at ss_hot (``python3 -m wicktail.loop_bench --corner ss_hot``, schematic with the bank extracted) the half difference was −100, −88.5, −71.0, −52.5, −36.0, −22.8, −12.9, −5.9, −1.0 and +2.4 ps against the model's −100, −89.7, −76.0, −62.1, −49.5, −38.6, −29.3, −21.5, −15.1 and −9.9 ps, a difference of 16.4% (the mean of the two runs, the drift, rose to 8 ps by the seventh cycle). The fitted table itself is not corrected for vgate's state, so it reads a few MHz high against the oscillator after its bias has settled. That stays open in ``signoff/pending`` (vgate_startup_state).

PFD and pumps steeper near zero error
-------------------------------------

What remains is a loop gain that grows as the error shrinks. With ideal edges and vp and vi held, the transistor bias, PFD and pumps at ss_hot gave 1.62 times (proportional) and 1.82 times (integral) the charge per cycle of unit current times phase error within ±20 ps, 1.3 to 1.5 times at 50 to 100 ps and about 1.0 beyond 200 ps, and 1.36 and 1.48 times at tt. The PFD's output drivers are the cause, and their fix and the row that holds it are in ``pfd-charge-gain.rst``.

Sign of the correction
----------------------

In the CI run of commit 68fb714 the ten cycles at ff_cold with the reference late gave −100, −96, −87, −77, −67, −59, −51, −44, −37 and −31 ps. The preset's drift of several ps a cycle, and a small change in the first cycle, left the fitted gain of that run alone under the threshold, so lock_sign read 0 although the half difference corrects the offset by about 12% a cycle. correction_sign is now read from the half difference, where the drift cancels, and is −1 whenever either run on its own pushes its error further. With the single run below, it is read from that run with the measured drift taken out of each cycle (the error less the drift times the cycle's index), and is −1 whenever the run on its own pushes its error further.

One run, the drift given to the model
-------------------------------------

The late and early runs took 20 to 24 CPU-minutes a corner, because each pass of ``benches/loop/cycles.sp`` simulated the tank's start-up from time 0: two passes to place the reference pulses that met the divider's power-up edges, then the late run and the early run, about 467 ns of simulation for 262 ns of cycles. The deck now runs once. Until the train is placed, the PFD's reference input is a copy of the divider's output (a B source on the PFD's input, switched to the kit buffer's output in 100 ps), so every power-up edge and every regular edge meets a reference edge at the same instant and gives only a reset pulse. The run pauses every 4 ns after 1.2 times the fitted start-up time until the last two divided edges lie one reference period apart (within a quarter period), both after the start-up. The next divided edge is then taken one measured period after the last, the train is placed so that its first edge reaches the PFD 100 ps after it, and the run resumes to the end of the tenth cycle. The buffer's delay comes from a single pulse at 2 ns, which the PFD does not see. At ss_hot the regular edges fell at 9.56 and 22.06 ns, the train started at 34.66 ns, and the run ended at 160 ns.

The preset's drift is read from those last two divided edges, before the train's first PFD pulse acts: their spacing less the reference period, positive when the divided clock is slow (1 MHz of 2.4 GHz is about 5.2 ps a cycle). The model is started from the same state. Its reference follows its divider for three edges, so that its own reset pulses act as they do in the transistor run, and vi is set so that the drift over its last two copied edges matches the transistors' within 0.1 ps. The first vi comes from the fitted table, and each further run corrects it by the table's slope, since the model interpolates its tables in its own way. The model's first error is the transistor run's first error, which differs from the 100 ps offset by the change of the drift over one period (1.6 ps at ss_hot). The comparison is then made on the late run alone, each response divided by its own first error, as before.

The reset pulses matter. At ss_hot the transistor run drifted by +1.08 ps a cycle, and a model given that drift with a free-running divider (no reset pulses before its train) differed from the run by 19.0%. With its reference following its divider it needs vi 3 mV lower for the same drift, because the mismatch of its up and down currents in each reset pulse pushes the phase as the transistors' does, and the difference fell to 11.3%. The single run reads higher than the half difference did at every corner, since it keeps whatever the loop does unevenly to a late and an early reference, and at tt and ff_cold it is now the larger of the two differences that model_agreement takes. The row is met at all three corners, with 3.8 points to spare at tt:

=======  ===================  ==========  ===============================  ============  ==========================================
Corner   Drift (ps a cycle)   Ten cycles  Half difference (CI of 68fb714)  Settling run  Run
=======  ===================  ==========  ===============================  ============  ==========================================
ss_hot   +1.08                11.3%       7.5%                             12.2%         ``signoff sim``, commit bd92439
tt       −0.53                16.2%       5.8%                             10.5%         ``signoff sim``, commit 76a3270
ff_cold  −5.50                12.8%       3.5%                             12.3%         ``python3 -m wicktail.loop_bench``, 76a3270
=======  ===================  ==========  ===============================  ============  ==========================================

All three are the schematic with the bank extracted and the loop bench's own fit. If the ten-cycle difference comes near 20% at some corner, the early run can be added back as a second run of about 160 ns from time 0, since ngspice cannot resume two runs from one pause, and the model run the same way.

ngspice reports the first pause of the run as "doAnalyses: Too many iterations without convergence" instead of "pause requested", and then resumes correctly from the same time point. The later pauses are reported as requested. The run's figures at ss_hot were the same to 0.1 ps with the KLU and Sparse solvers, and KLU took 338 s of CPU against 445 s. At tt, though, the operating point under KLU failed gmin stepping and met a singular matrix (an internal node of a joined bank device) in source stepping, which stops the bench, so the ten-cycle deck stayed on Sparse then. The settling, divider and PFD decks use KLU, which gave the same figures to nine digits at ss_hot in about four fifths of the time. The single-start deck of commit 5071855 found its operating point under KLU at every corner (a 0.2 ns run of each corner's deck from that CI run), and its whole run at tt gave the same divided and reference edges to the record's last digit in 381 s of CPU against 413 s on Sparse (both run by hand at once on the deck of that CI run, on a busy machine), so the ten-cycle deck now uses KLU too.

The CI of commit 5071855 read lock_sign 0 at ff_cold, although its ten cycles corrected the offset from −97.8 to −35.8 ps. The sign was fitted on the errors with the measured drift (−6.42 ps a cycle) taken out, again with a free constant. Taking out the ramp also moves the errors that the gain multiplies, and the gain came out −0.015, under the bar of 0.02. With the drift known, only the gain is now fitted (the change of the error less the drift, against the error), which gives −0.18 on the same record and lock_sign 1 at every corner (commit ae07175, the loop bench at ff_cold through ``signoff sim`` and at tt and ss_hot by hand).
