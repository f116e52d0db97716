Static phase error over 30 ps inside the vi window (offset, pump_int balance against vi)
=======================================================================================

The rows of ``signoff/pll.toml`` take the static phase error with vi started at vlo, at 0.63 V and at vhi. The integral pump's balance at zero skew does not move in a straight line between those points, and its extremes lie inside the window, where no row looked. With mismatch, two of them fail the specification's 30 ps.

The fault
---------

``make offset_window`` runs ``signoff/offset_window.toml``: the offset bench with nominal devices at eleven vi_share points from 0.25 (vlo) to 0.75 (vhi) at every corner, and thirty mismatch samples at the extremes of that sweep that no row of ``signoff/pll.toml`` takes. CI's time does not hold its 153 searches, so it runs by hand. On the tree of commit 7595ccb (the cells of commit 47a40e0, schematic with the bank extracted) the nominal sweep read, in ps:

========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
share     0.25    0.30    0.35    0.40    0.45    0.50    0.55    0.60    0.65    0.70    0.75
========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt        +6.88   −1.06   −5.81   −6.48   −4.63   −2.00   −0.66   −1.46   −2.47   −3.17   −2.97
ss_hot    +2.95   +8.67   +11.69  +13.57  +14.88  +14.19  +12.23  +9.47   +5.72   +2.87   +2.44
ff_cold   +6.03   +2.96   +0.66   −0.62   −0.22   +1.81   +4.54   +5.98   +6.51   +7.47   +9.47
========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

Thirty samples at each extreme (mean and standard deviation in brackets):

- tt, share 0.4 (0.48 V), the lowest nominal: −34.61 to +9.20 ps (−8.3, 9.3 ps). Sample 25 fails. It reads −28.00 ps at 0.63 V in offset_tt_samples.
- ss_hot, share 0.45 (0.51 V), the highest nominal: −13.55 to +30.47 ps (+11.7, 12.4 ps). Sample 28 fails.
- tt, share 0.25 (vlo), the highest nominal: −17.27 to +23.78 ps (+5.2, 9.4 ps).
- ff_cold, share 0.4 (0.50 V), the lowest nominal: −22.78 to +13.02 ps (−1.7, 7.2 ps).

The other two extremes are rows of ``signoff/pll.toml`` already: ss_hot and ff_cold with vi at vhi (offset_vhi_ss_hot and offset_vhi_ff_cold), −28.73 to +23.33 and −10.64 to +24.04 ps in the CI run of commit 47a40e0.

Cause
-----

The figures below come from a scratch copy of the offset deck in which a source holds vi, so that the charge through the two output switches over one reference cycle is measured directly. Runs at skews of 0 and 10 ps give the skew of zero charge. Only nominal devices were run. At tt this copy gives +7.4, −5.8, −0.0 and −0.8 ps at 0.30, 0.48, 0.66 and 0.90 V, against +6.9, −6.5, −0.7 and −3.0 ps in the bench, the same shape within 2 ps.

At tt the charge of the up switch rises steadily from 12.48 fC at 0.30 V to 13.02 fC at 0.90 V. The charge of the dn switch is 13.15, 12.11, 12.73 and 12.87 fC at 0.30, 0.48, 0.66 and 0.90 V. So the dip is the dn switch's. Three effects add up in it, and each one depends on vi:

1. Switch timing. The output switches conduct only while their gate is one threshold beyond the node behind them. xn follows vi at the low end of the window. At the high end it stops at a source-follower level of about 0.50 V at tt and 0.42 V at ss_hot, because the dn switch's gate is only at the supply. xp does the same at the low end, at about 0.67 V. With dump switches as wide as the output switches (SDD 4 µm), the dn charge falls from 12.54 fC at 0.42 V to 11.45 fC at 0.90 V, and the balance goes from −1.2 to −21.1 ps.
2. The narrow dump switch. SDD at 2.2 µm, against 4 µm in SDO, holds xn lower while dumping than the dn pulse holds it. At each hand-over the step charges xn from vi. The step grows with vi: 15, 30, 66 and 72 mV at 0.30, 0.48, 0.66 and 0.90 V at tt. That is what cancels effect 1 at vhi.
3. The down cascode. MCAS's gate sits at a fixed vcas, which holds its source xc near 0.23 V at tt and 0.31 V at ss_hot while MCAS is in saturation. Near vlo, MCAS runs with only 33 to 61 mV across it (ss_hot and tt) and leaves saturation. Its source node, and with it the force switches, the code switches and the sinks' drains, then moves with xn, so the step of effect 2 charges far more capacitance at the low end of the window. At ss_hot the cascode is short of saturation across most of the window (77 mV at 0.51 V). That gives the peak there. At tt it has 61 mV at 0.30 V and 184 mV at 0.48 V, and the balance reads +7.4 ps at vlo and −5.8 ps at 0.48 V.

The currents are also uneven at DC. With up and dn dumping, the up current exceeds the dn current by +1.9, +0.5 and −1.5% at 0.3, 0.6 and 0.9 V at tt, and by +7.8, +1.4 and −2.8% at ss_hot, where the sinks lose 6% of their current at vlo.

The spread over mismatch is the other half of each failure. In the scratch copy, thirty samples at tt with vi at 0.48 V spread by 8.7 ps (mean −7.5 ps, sample 25 at −31.0 ps, against −34.6 ps in the bench). With MOS mismatch kept in the devices of one cell alone, the spreads were:

- the PFD: 6.5 ps
- pump_int: 5.4 ps
- the bias cell: 2.2 ps
- pump_prop: 2.0 ps
- the bench's kit buffers: 2.0 ps

The other cells' MOS devices had ``mm_ok=0`` in those runs. The kit then draws no number for them, so each run's samples are other draws, not the same samples with parts left out. Resistor and capacitor mismatch stayed on in every run. On its own, with no MOS mismatch, it gave 2.0 ps. So at tt the PFD and pump_int carry nearly all of the spread, about 6.2 and 5.0 ps once that 2.0 ps is taken out.

Attempts
--------

Each attempt changed pump_int in the scratch deck. It was run with nominal devices at six to eight points from vlo to vhi, at every corner unless tt alone is named. The switches below the cascode, the PMOS cascode, and the gate-logic variants with size-2 gates and with wider up switches were run at tt alone, at three or four points. Mismatch samples were run on one of them only, as noted. Each one failed in one of three ways: it left the nominal 16 ps or more from zero at some corner and vi, it did not narrow the span at every corner, or it was run at tt alone. On the cells as they stand the copy spans 13.2, 11.4 and 11.2 ps at tt, ss_hot and ff_cold (nine, eight and eight points).

- SDD 4 µm, as wide as SDO, tt alone: −1.2 to −21.1 ps, falling with vi. With SUD at 8 µm as well: +33.3 to +5.2 ps.
- SDD at other widths:
  - 3 µm, tt alone: −0.8 to −13.3 ps.
  - 2.6 µm: spans 10.2, 11.3 and 9.7 ps, but −16.7 ps at ss_hot with vi at vhi.
  - 1.6 µm, tt alone: +25.5 ps with vi at vlo.
- vcas lowered with a wider diode MNCB, so that MCAS stays in saturation:
  - 0.75 µm: 6.0 ps span at tt, but −1.6 to −19.2 ps at ss_hot.
  - 0.6 µm: spans 9.7, 16.6 and 11.2 ps.
  - 1 µm, tt alone: −10.6 to −3.8 ps.
  - 1.5 µm: 4.3 ps span at ss_hot, but centred on −36 ps.
- MNCB 1.5 µm with MCAS 80 µm and SDD 3 µm: spans of 4.7, 6.5 and 6.3 ps. The corners sit apart, though: +0.7 to +5.4 ps at tt, −22.2 to −15.7 ps at ss_hot and +9.1 to +15.4 ps at ff_cold. With SDD 2.6 µm ss_hot moved to −12.1 to −7.2 ps and ff_cold spread to +9.3 to +20.2 ps. With SDD 2.0 µm tt and ff_cold rose with vi up to +23.8 and +32.0 ps. In these runs the lower vcas also moved the reference's cascode MNDC, and the dn current came out 3.5 to 11% above the up current.
- The same with sinks, reference and dump-buffer tail twice as wide: ss_hot still −13.4 to −22.3 ps.
- Force switches RNA and RNB at 10 µm, to shrink the capacitance behind MCAS: spans 12.2, 16.6 and 11.2 ps. With the code switches at 1 µm as well: 11.9, 19.7 and 11.3 ps.
- The dn switches moved below the down cascode. Each output got a cascode of its own, one to vi and one to dump, and the steering pair sat on xc. The dn charge was 16.5 to 19.3 fC against 12.5 fC up, +54 to +102 ps at tt. The open side's cascode source floats up between pulses and takes its charge from vi.
- A PMOS cascode between the up sources and the force and up switches (80 µm at 0.5 µm, gate held at vdd − 0.6 V by a source) with SUD 8 µm. The up current became flat, but the up charge still rose by 0.76 fC from 0.3 to 0.9 V through effect 1, and the balance read +26.4 to +15.4 ps at tt.
- Gate logic of kit cells inside pump_int, so that at each edge the switch that turns on does so before the other turns off, in both pairs. The dn pair's gates were dn OR NOT dnb and dnb OR NOT dn, as NAND gates. The up pair's were AND gates (NAND and inverter). The dump switches were as wide as the output switches (SDD 4 µm, SUD 8 µm).

  - From vlo to 0.54 V (0.51 V at ss_hot) the balance read +21.8 to +22.9 ps at tt, +16.7 to +23.5 ps at ss_hot and +18.9 to +21.2 ps at ff_cold. From 0.35 of the supply up, the three corners lay within 2.5 ps of each other.
  - Above that it rose by 18 ps towards vhi (+39.7, +34.9 and +38.4 ps), because the up charge fell by 0.77 fC between 0.54 and 0.90 V at tt.
  - With the kit's size-2 gates the level fell to about +10 ps at tt, but the rise stayed (+9.7 to +38.1 ps).
  - With up switches twice as wide the up charge fell more, by 0.84 fC between 0.54 and 0.90 V.
  - With SUD at 6 and at 10 µm the level moved to −10.9 and +42.5 ps at tt (0.54 V). The rise towards vhi stayed: +23.3 and +12.6 ps from 0.54 to 0.90 V.
  - With a PMOS cascode between the up sources and their switches it also stayed (+13.4 ps), so the capacitance of the sources' drains on xu does not cause it.
  - The level was not trimmed.
  - Thirty mismatch samples at tt with vi at 0.48 V spread by 8.6 ps (mean +20.6 ps), as much as the cells as they stand (8.7 ps in the copy). So the added gates did not widen the spread there.

  This is the nearest to a cure so far. The cause of the rise at the high end, in the up pair, is not established.

  One likely part was seen in its waveforms at tt. The up pair's output switch conducted for about 250 ps, but its dump switch was off for only about 90 ps of that, and the two overlapped for 85 to 95 ps at each edge. This is because the late signal of each PFD pair lags the early one by an inverter, and the logic adds two more gates. So most of the charge passes while the current splits between the two switches, and the split moves with vi.

  Shorter overlaps were tried at tt alone, generated inside pump_int from up and dn alone. Each signal had a delayed copy through two inverters, and the pair's gates were OR and AND of the two, so each edge overlapped by about two gate delays. This read +2.4, +8.2, +17.4 and +21.9 ps at 0.30, 0.54, 0.78 and 0.90 V, and the up charge still fell by 0.92 fC from 0.30 to 0.90 V. So the length of the overlap is not the cause either.
- The same logic in the dn pair only, with the up pair as it stands: spans of 8.8, 9.0 and 5.0 ps, but +4, −12 and +11 ps on average at tt, ss_hot and ff_cold. The worst nominal is −18.0 ps at ss_hot with vi at vhi.

Result
------

Nothing was kept. The cells are those of commit 47a40e0. offset_dip_tt and offset_peak_ss_hot stand in ``signoff/pending`` with the figures above. Every row of ``signoff/pll.toml`` stands as it did.

The remaining cause is the one of effects 1 to 3. The charge of a single-device switch depends on the level of the node behind it, and at one end of the window that level follows the gate rather than vi. The narrow dump switch cancels this only where the down cascode stays in saturation. A cure would hand the current over while both switches of a pair conduct, so that the moment does not hang on a threshold above the node behind them. The gate logic above does this below 0.54 V. A cure could also keep the nodes behind the switches at levels that do not follow vi. Neither was carried through.
