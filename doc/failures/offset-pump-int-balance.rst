Static phase error with mismatch over 30 ps (offset, pump_int)
==============================================================

The requirement is a static phase error of 30 ps or less with mismatch and no trim, at tt, ss_hot and ff_cold, with vi anywhere from vlo to vhi. CI judged it on ten mismatch samples at tt (static_phase_error) and ten at ss_hot (offset_ss_hot), with vi started at 0.63 V, and both passed at 24.2 ps. We added three rows to ``signoff/pll.toml`` for the rest of the requirement:

- offset_tt_samples, thirty samples at tt, which share their first ten runs with static_phase_error.
- offset_ff_cold, ten samples at ff_cold, which CI had never run.
- offset_window_ends, nominal devices with vi started at vlo and at vhi at every corner. The deck's ``vi_share`` starts vi at that share of the supply, since the taps sit at a quarter and three quarters of it.

On the tree of commit 49f07ac (``signoff sim signoff/pll.toml offset``, schematic with the bank extracted, commit 0b3289a for the rows) the thirty samples at tt gave −1.98 to +31.99 ps, with sample 21 over the limit and samples 15 and 23 at 29.47 and 28.86 ps. Their mean was +16.0 ps and their standard deviation 9.9 ps. The window ends gave +27.25 / +15.62 ps (vlo / vhi) at tt, +15.50 / +20.76 ps at ss_hot and +28.64 / +21.33 ps at ff_cold. Ten samples at ff_cold gave +2.73 to +24.34 ps. Thirty samples at ff_cold and at ss_hot, run by hand on the same tree, put four over the limit at ff_cold (up to +32.71 ps) and two at ss_hot (+30.09 and +30.03 ps).

Cause
-----

The integral pump took more charge down than up at zero skew. A probe copy of the deck at tt, with 0 V sources in series with SUO and SDO and vi at 0.63 V, gave 10.73 fC up and 12.18 fC down in one cycle, a net 1.46 fC down, which the loop cancels by delaying the divider by about 18 ps. Two things add up to it:

- The PFD's dn pulse is about 12 ps wider than its up pulse at the pump's inputs (218 against 206 ps at tt, at vdd/2), since the two driver chains are not alike.
- In each switch pair the output switch and the dump switch hand the current over at different times at the two edges of a pulse, because upb and dnb come one inverter after up and dn. The up pair loses more of its pulse at these hand-overs than the dn pair does.

SDD had been narrowed to 3 µm for the old PFD drivers at ss_hot (``loop-ss_hot-static-error.rst``). That takes a little more charge down each cycle, and with the larger PFD drivers that followed it only added to the offset at tt and ff_cold.

The samples spread by 10 to 15 ps (one standard deviation) about that offset. On ten samples at tt, the difference of the dn and up pulse widths at the PFD's outputs ranged from 1.1 to 31.9 ps and followed the static phase error to within about 7 ps in most of them, so most of the spread is the PFD's own mismatch and the rest the pump's.

Fix
---

We balanced the charge of a cycle in pump_int, where the step of xp and xn at each hand-over can be set without touching the PFD, which also drives pump_prop. SUD is now 5.75 µm against 8 µm in SUO, and SDD 2.55 µm against 4 µm in SDO. While a pair dumps, xp then sits higher and xn lower than they sit on vi. Each up pulse therefore adds the charge of xp's step to vi, and each dn pulse takes that of xn's step. SUD moves all three corners alike, and SDD mostly ss_hot, where the switches are weakest. The DC currents, the force levels and the ports are unchanged.

Attempts
--------

Each attempt is a hand run of a copy of the offset deck with the pump's netlist edited, nominal devices and vi at 0.63 V. The ss_hot and ff_cold figures of the first five ran with a supply line of the tt deck left at the end of the copy, so they are not exact and are left out. The copies for the window ends and the samples below ran at the right supply and agree with ``signoff sim`` to the digits shown.

=======================  =====  ========  ========
SUD / SDD                tt     ss_hot    ff_cold
=======================  =====  ========  ========
8 / 3 µm (before)        +18.1
6.5 / 3 µm               +1.1
6 / 3 µm                 −6.3
6.5 / 2.5 µm             +9.9
6 / 2.5 µm               +2.5   +9.5      +6.2
5.75 / 2.4 µm            +0.9   +11.0     +4.5
5.75 / 2.5 µm            −1.1
=======================  =====  ========  ========

- 6 / 2.5 µm and 5.75 / 2.4 µm put ss_hot sample 4 at +29.0 and +30.4 ps, against +15.5 ps at 5.75 / 2.5 µm, and their vhi ends at ss_hot at +21.5 and +23.4 ps.
- 5.75 / 2.5 µm met every offset row through ``signoff sim`` at every corner, and the loop bench at tt. At ss_hot the loop bench's ten-cycle deck stopped on "singular matrix: check node xpll.xswing.vq" during the gmin stepping of its operating point, which the bench treats as fatal. The same deck with the old pump gave no warning. With the same preset, 5.8 / 2.5 and 5.7 / 2.45 µm gave the warning as well, while 5.7 / 2.5, 5.65 / 2.5, 5.75 / 2.45, 5.75 / 2.55, 6 / 2.5 and 6 / 2.4 µm did not. 5.7 / 2.5 µm then met every offset row and the loop bench at every corner, but ``signoff sim`` of pump_trim at tt aborted on "Timestep too small ... trouble with node xref_buffer.net1" at 16.2 ns, where the tree before met both rows. Copies of that run with 5.65 / 2.5, 5.75 / 2.55, 5.75 / 2.45 and 5.6 / 2.5 µm ran to the end with trim errors of −0.29 and −0.61%, as before. We kept 5.75 / 2.55 µm, which also gave no warning in the ten-cycle deck's operating point, and whose narrower SUD and wider SDD move the balance in opposite directions, so that it lies close to 5.7 / 2.5 µm. Both failures depend on the simulator's step control and operating point search rather than on the circuit, so a later change anywhere in these decks can bring them back.
- A designed offset of the dump buffer (dump held 15 mV above vi by an ideal source at the buffer's input) balanced the cycle at 0.63 V at tt (+2.9 ps) but moved the window ends at tt to −8.8 and −23.9 ps. It was not kept.
- The sinks' NMOS reference (MND, with MPC and MNDC) four times wider at the same current density, for matching. Over eighteen samples at tt the spread was the same as without it (−20.1 to +12.8 ps), and MPC would have tripled the capacitance on ibias, which sets the pump's enable time. It was not kept.

Results
-------

``signoff sim signoff/pll.toml offset`` at each corner on the tree of commit 6d41d10 (SUD 5.75 / SDD 2.55 µm), schematic with the bank extracted:

==============================  ========================  ========================
Row                             Before (49f07ac)          After (6d41d10)
==============================  ========================  ========================
static_phase_error, tt, 10      −1.98 to +24.22 ps        −24.69 to +4.51 ps
offset_tt_samples, tt, 30       −1.98 to +31.99 ps        −24.69 to +13.78 ps
offset_ss_hot, 10               −13.58 to +24.13 ps       −29.46 to +13.94 ps
offset_ff_cold, 10              +2.73 to +24.34 ps        −16.83 to +7.82 ps
window ends tt, vlo / vhi       +27.25 / +15.62 ps        +6.17 / +4.94 ps
window ends ss_hot              +15.50 / +20.76 ps        −4.25 / +14.18 ps
window ends ff_cold             +28.64 / +21.33 ps        +3.70 / +16.97 ps
==============================  ========================  ========================

The thirty samples at tt have a mean of −4.5 ps and a standard deviation of 10.8 ps, against +16.0 and 9.9 ps before. The worst of the ten samples at ss_hot moved from 24.13 to 29.46 ps (sample 8, now on the negative side), so offset_ss_hot is met with only 0.5 ps to spare, and ss_hot has the widest spread (14.7 ps). With 5.7 / 2.5 µm the same sample read −27.83 ps. The static error of the loop's settling run over its last 40 cycles fell from 26.2, 7.2 and 28.2 ps (CI of commit 29eee8c) to 6.1, 4.6 and 13.1 ps at tt, ss_hot and ff_cold (``signoff sim signoff/pll.toml loop`` at each corner on commit e44d1e2, with SUD 5.7 / SDD 2.5 µm, not rerun on the final sizing), and lock_corners from 962.5, 187.5 and 925.0 ns to 387.5, 187.5 and 575.0 ns.

The other benches that simulate pump_int ran on commit e44d1e2 (SUD 5.7 / SDD 2.5 µm) through ``signoff sim signoff/pll.toml pfd pfd_charge loop_filter pump_trim spur`` at each corner, and were not rerun on the final sizing. reference_spur read −54.7, −48.1 and −57.2 dBc at tt, ss_hot and ff_cold (CI of commit 29eee8c: −50.2, −47.0 and −51.6 dBc). The pfd rows held, with a reset delay of 212.2, 280.5 and 165.8 ps. R and Ci read 2.51 kΩ and 12.59 pF, 2.80 kΩ and 13.84 pF, and 2.24 kΩ and 11.34 pF, as before. pump_trim met both rows at ss_hot and ff_cold and aborted at tt, as described above. On the final sizing (commit 6d41d10) ``signoff sim signoff/pll.toml pump_trim`` met both rows at every corner, with −0.29 and −0.61% at tt and −0.66 and −0.94% at worst. The pending pfd_charge gains of the proportional pump stayed within 0.01 of their CI figures, but those of the integral pump (±20 / ±100 ps) moved from 1.16 / 1.18, 1.24 / 1.25 and 1.23 / 1.16 to 1.15 / 1.23, 1.28 / 1.30 and 1.24 / 1.17, so the steps that balance the cycle add to the gain's excess at ss_hot.

The requirement also asks for ref and div driven through ordinary kit inverters. A copy of the deck with each of them driven from its ideal 100 ps source through two sg13g2_inv_1 in place of 50 Ω and sg13g2_buf_4, run by hand with ngspice on the cells of commit e44d1e2 (SUD 5.7 / SDD 2.5 µm), gave with nominal devices −2.3 ps at tt, +3.2 ps at ss_hot and +2.6 ps at ff_cold with vi at 0.63 V, +6.4 / +5.6, −2.9 / +16.2 and +2.4 / +18.0 ps with vi at vlo / vhi, and −23.5 to +10.4 ps over the first ten samples at tt. The window ends are within 0.5 ps of those of the buffered deck. The samples differ from its samples, since the inverters add their own mismatch.

The offset bench as CI runs it, thirty samples and two window ends at tt, ten samples and two window ends at ss_hot and at ff_cold, took 1470 CPU-seconds (24.5 minutes, ``/usr/bin/time`` of ``signoff sim`` at tt and of ss_hot and ff_cold together on 6d41d10, two runs at a time), about 26 s a run. The rows added here account for about 15.7 of those minutes: 9.5 for the twenty more samples and two window ends at tt, and 6.2 for the ten samples at ff_cold and the window ends at ss_hot and ff_cold.

With the fault pump_int_down_bit2_half applied to a copy of the tree of commit e44d1e2 (SUD 5.7 / SDD 2.5 µm), the ten samples at tt read 91.3 to 133.0 ps, all failing static_phase_error (``signoff sim signoff/pll.toml offset --corner tt --samples 10``).

Open
----

The rows sample only vi at 0.63 V. A hand run of a copy of the deck at ss_hot with vi started at vhi gave −10.38 to +32.14 ps over the first ten samples, sample 4 over the limit and sample 2 at 29.49 ps (vi_share = 0.75, cells of commit e44d1e2 with SUD 5.7 / SDD 2.5 µm). At ff_cold the same run gave −1.82 to +33.72 ps, with sample 10 over the limit. On 6d41d10 the nominal vhi ends sit at +14.2 ps at ss_hot and +17.0 ps at ff_cold, against −4.3 and +3.7 ps at vlo, so the pump's charge at zero skew still moves with vi. This stands in ``signoff/pending`` (offset_window_mismatch). A current source with more headroom at vhi was not tried, and the same samples were not run on the tree before the fix.

The model bench and the lock bench were not run on this cell.
