Static phase error over 30 ps with vi at vhi (offset, pump_int dump buffer)
==========================================================================

The rows of ``offset-pump-int-balance.rst`` took ten mismatch samples with vi started at vhi, at ss_hot and at ff_cold, and both passed (+27.81 and +26.59 ps at worst). Thirty samples did not. We made offset_vhi_ss_hot and offset_vhi_ff_cold take thirty samples each, and split the ten samples with vi at vlo at ss_hot into offset_vlo_ss_hot.

On the cells of commit 4ae6ad0, hand runs of the offset deck as ``signoff sim`` writes it (ff_cold, vi_share 0.75) gave +33.97, +30.66 and +43.39 ps for samples 15, 21 and 23, the same figures to the digits shown as the runs of the row. The nominal run there reads +17.82 ps, so the mean takes more than half of the limit before any mismatch.

Cause
-----

Each attempt and measurement below is a hand run of a copy of that deck with the cells' netlist edited, and "mismatch kept in a group" means that every other MOS device of the copy had ``mm_ok=0``, so that only the group's devices drew their mismatch (resistor and capacitor mismatch stayed on; with every MOS device off the deck read +16.27 ps against +17.82).

At ff_cold with vi at vhi, over 24 samples, the PFD alone spread the error by 4.54 ps (one standard deviation), the kit buffers of the bench by 1.48 ps and pump_int alone by 13.47 ps (−6.01 to +45.11 ps). Within pump_int, over 16 samples, the dump buffer (MB1 to MBO, MBT, MBX) gave 8.88 ps, the four steering switches 5.38 ps, the sinks with their reference and cascode 3.79 ps and the sources 1.50 ps. So the spread was not mostly the PFD's, as the failure note before had taken it from the up and dn pulse widths; at this corner it was mostly the dump buffer's offset.

The buffer sets the level at which xp and xn sit while their pair dumps. When up starts, xp moves from dump to vi, and with it xm and xu through the force switches, which are closed in normal running. xu carries the drains of all fifteen source units, 600 µm of 2 µm devices, so each mV between dump and vi shifts the charge of a cycle. The dump group's 8.88 ps and the buffer's offset of 2.54 mV (one standard deviation, below, from other draws) give about 3.5 ps for each mV.

A dc run of pump_int with the bias cell alone, up and dn held off and vi forced, put dump 2.0 to 3.9 mV below vi at tt (0.30 to 0.86 V), 3.1 to 7.7 mV at ss_hot and 1.4 to 3.1 mV at ff_cold. The offset was systematic: the first stage's output o1 sat about 50 mV below its diode side o1m (0.683 against 0.727 V at tt and 0.62 V), at a first-stage gain near 20, since MBO needed that much more gate drive than MB3 to source the fixed sink. It grew towards vhi, which is most of the balance's move with vi. Sixteen mismatch samples at ff_cold with vi at 0.875 V put it at −7.62 to +2.15 mV (mean −2.44, standard deviation 2.54 mV), from input and load devices of 5 and 4 µm² at L 0.5 µm.

Fix
---

The dump buffer now has no systematic offset to speak of and half the random one:

- MB1 and MB2 20 µm at 1 µm (20 µm² each, against 10 µm at 0.5 µm), MB3 and MB4 16 µm at 1 µm (against 8 µm at 0.5 µm), with the same W/L.
- MBO 128 µm at 0.2 µm (against 64 µm), which puts o1 at the level of o1m.
- CC 10 by 10 µm, about 0.15 pF (against 0.08 pF). With the larger mirror and MBO and the old CC, a 2 mV step of vi overshot by 1.0 mV at ss_hot (0.46 mV before the change), and the loop bench's pump deck at ss_hot stopped on "Timestep too small ... trouble with node xhi.net3" 114 ns after en rose (``signoff sim signoff/pll.toml loop --corner ss_hot``). With 0.15 pF the step overshoots by 0.38 and 0.45 mV at ss_hot with vi at 0.3 and 0.85 V, and a copy of that pump deck runs to its end.

The same dc run now puts dump within 1.1 mV of vi from vlo to vhi at every corner (−0.71 to −0.06 mV at tt, −1.05 to +0.41 mV at ss_hot, −0.81 to −0.25 mV at ff_cold), and sixteen samples at −3.11 to +1.80 mV at ff_cold (0.875 V, standard deviation 1.27 mV) and −2.38 to +2.71 mV at ss_hot (0.845 V, 1.32 mV).

Two changes go with it:

- MCAS, the down cascode, is 40 µm wide in place of 80 µm. Its drain is on xn, and each step of xn at a hand-over, which is a difference of gate-source voltage of SDO and SDD at vhi, where the NMOS switches run with less overdrive than their threshold, moves its drain's charge. With mismatch kept in the two dn switches only, the spread at ff_cold with vi at vhi fell from 5.74 to 4.52 ps, and at 20 µm it fell to 3.67 ps at ff_cold and from 10.13 to 5.49 ps at ss_hot. 20 µm moved the balance at ss_hot by about −30 ps and was not kept.
- The balance is set again with SDD 2.2 µm (against 2.65 µm), since the buffer no longer sits below vi and the narrower MCAS takes less charge at each step.

The sinks' reference MND and the units MSN are now at L 2 µm with twice their width (W/L unchanged), four times the area, as the units of pump_prop already are, and MBT and MBX follow them, so that every device whose gate is on nbias has the same length. With the Vt of MND one standard deviation off in an otherwise nominal deck at ss_hot with vi at vhi, the error moved by 4.04 ps on the old sizing. MND keeps the W/L that was trimmed at L 1 µm: in a dc run of the pump with the bias cell at code 5 and vi at 0.6 V, the down current differs from the up current by −0.4, −0.9 and +0.1% at tt, ss_hot and ff_cold, against +0.9, −0.0 and +1.5% before. Over thirty samples no change of the spread could be told from the other changes.

Results
-------

``signoff sim signoff/pll.toml offset`` at every corner on the tree of commit 47a40e0 (schematic with the bank extracted, eight runs at a time), against the same rows on the cells of commit cadc3f5, which 4ae6ad0 carries:

==============================  ========================  ========================
Row                             Cells of cadc3f5          Commit 47a40e0
==============================  ========================  ========================
static_phase_error, tt, 10      −19.35 to +8.85 ps        −16.51 to +3.45 ps
offset_tt_samples, tt, 30       −20.78 to +17.24 ps       −28.00 to +10.31 ps
offset_ss_hot, 10               −25.85 to +16.89 ps       −13.34 to +24.63 ps
offset_ff_cold, 10              −12.89 to +11.60 ps       −10.04 to +5.41 ps
offset_window_ends, tt          +10.75 / +7.49 ps         +6.88 / −2.97 ps
offset_window_ends, ss_hot      +1.29 / +11.64 ps         +2.95 / +2.44 ps
offset_window_ends, ff_cold     +8.76 / +17.82 ps         +6.03 / +9.47 ps
offset_vlo_ss_hot, 10           −28.02 to +10.30 ps       −15.25 to +10.62 ps
offset_vhi_ss_hot, 30           see below                 −28.73 to +23.33 ps
offset_vhi_ff_cold, 30          up to +43.39 ps           −10.64 to +24.04 ps
==============================  ========================  ========================

On the cells of cadc3f5 the first ten samples with vi at vhi read −26.86 to +27.81 ps at ss_hot and −14.11 to +26.59 ps at ff_cold; thirty were not run through ``signoff sim`` on those cells. Over its thirty samples offset_vhi_ff_cold now has a mean of +6.8 ps and a standard deviation of 8.9 ps, where the nominal read +17.8 ps before and pump_int alone spread the error by 13.5 ps. At ss_hot with vi at vhi the standard deviation is 14.0 ps, and sample 8 at −28.73 ps leaves 1.3 ps to spare; sample 25 at tt, at −28.00 ps, leaves 2.0 ps. The thirty samples at tt now have a mean of −3.7 ps against −0.3 ps before. At ss_hot the PFD and the dn switches share most of the spread (10.7 and 10.1 ps with mismatch kept in each group alone, sixteen samples, on an earlier step of this change), and neither was made smaller here.

Thirty samples with vi started at vlo, ``signoff sim signoff/pll.toml offset --corner C --samples 30 --at vi_share=0.25`` on 47a40e0, read −25.92 to +19.52 ps at ss_hot (standard deviation 12.1 ps) and −16.00 to +19.57 ps at ff_cold (7.6 ps). They are not rows: offset_vlo_ss_hot takes the first ten at ss_hot, and CI's time does not hold forty more searches.

The other benches that simulate pump_int ran on 47a40e0 through ``signoff sim signoff/pll.toml`` and met their rows: loop at every corner (lock_corners 662.5, 625.0 and 687.5 ns, model_agreement 12.35, 13.42 and 12.34%, power 7.96, 7.59 and 8.59 mW at tt, ss_hot and ff_cold), lock at tt (200.0 ns, a hold error of 6.19 ps over the last 40 cycles, model agreement 2.44%, 35.3 CPU-minutes), the model bench at ss_hot (bandwidth 1.96 to 2.24 MHz, 63.9°, lock_time 64.5 µs, jitter 0.42 ps), and, on the same cells with CC still at 0.08 pF, pfd, pfd_charge, loop_filter, pump_trim and spur at every corner. The CI run of 47a40e0 (two cores, exit 0, pll SIGNOFF OPEN) then met every row but those in ``signoff/pending``, with Ci 12.61, 13.87 and 11.36 pF (at most 14.375 pF), reference_spur −54.5, −47.1 and −57.5 dBc, pfd_reset_delay 212.2, 280.5 and 165.8 ps as before, and the pending pfd_charge gains of the integral pump at 1.11 / 1.18, 1.24 / 1.26 and 1.20 / 1.19 (±20 / ±100 ps at tt, ss_hot and ff_cold). With the fault pump_int_down_bit2_half, whose patch now carries the new MSN2 line, that run caught the fault on static_phase_error (91.5 to 119.9 ps over the ten samples at tt).

Attempts not kept
-----------------

- The dump buffer's pair and loads at L 2 µm and 80 and 64 µm² (sixteen times the area) halved the random offset again (0.6 mV), but a 20 mV step of vi overshot by 9 mV at ss_hot, from the pole of the larger mirror, and thirty samples at ss_hot with vi at vhi read −35.12 to +17.47 ps with the other cells of 4ae6ad0.
- SDO and SDD twice and four times as wide: the spread from the two switches fell from 5.74 to 4.23 and 3.73 ps at ff_cold, but the nominal balance moved to −15.3 ps at ss_hot (twice) and +49.5 ps at ff_cold with vi at vlo (four times).
- The PFD's first inverters of the upb, dn and dnb chains twice as wide, the q_rst NMOS devices 3 µm and the PMOS output stacks of both flops 4.5 µm. At ss_hot with vi at vhi, the thirty samples spread by 14.24 ps against 13.92 ps without it, and the nominal moved by −5 to −15 ps at every corner. A sensitivity run (each device's Vt one standard deviation off in turn, nominal deck at ss_hot with vi at vhi) had put the largest shares on the first NMOS of the upb chain (3.47 ps) and the q_rst NMOS devices (1.8 ps each), but the shares of Vt alone add up to 5.6 ps (root sum of squares) of the PFD's 10.7 ps there. Each device's length 2 nm longer in turn gave 3.9 ps more, led by the PMOS output stacks of the flops (2.06 and 1.67 ps in the up flop); a length error does not shrink with width. The rest was not traced.

CPU
---

The offset bench now runs 126 searches (thirty samples at tt, ten at ss_hot and ff_cold, ten at ss_hot with vi at vlo, thirty at ss_hot and ff_cold with vi at vhi, and nine nominal runs), against 86. ``signoff sim signoff/pll.toml offset`` at every corner on 47a40e0 took 58.5 CPU-minutes with eight runs at a time on eight cores, about 28 s a search there. The forty added samples are about 18 more CPU-minutes at the 27 s a search of a quiet core, which nothing has paid for (``signoff/pending``, model_bench_cpu).
