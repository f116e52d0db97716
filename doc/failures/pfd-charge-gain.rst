Charge per cycle steeper than the unit current near zero phase error (pfd, pump_prop, pump_int)
===============================================================================================

``benches/pfd_charge.sp`` runs the bias cell, the PFD and both pumps at Ip code 24 and Ii code 5 with ideal 80 MHz edges through kit buffers, and vp and vi held at the vmid tap by sources. One phase error is set in each reference cycle, and the charge of a cycle is the integral of the current in each holding source. The unit current of each pump is the mean of its chords from 200 to 500 ps of error on either side, and each gain is the least-squares slope of charge against error over ±20 ps or ±100 ps, divided by that current. The table goes to ``charge.dat`` for the model bench. An aligned cycle between the errors moved no gain by more than 0.013 at ss_hot, so the deck runs one error a cycle.

On the schematics as they were, hand runs of the deck gave these gains (prop ±20 ps, prop ±100 ps, int ±20 ps, int ±100 ps). The tt run had an aligned cycle after each error.

========  =====  =====  =====  =====
corner    prop   prop   int    int
          20 ps  100ps  20 ps  100ps
========  =====  =====  =====  =====
tt        1.36   1.25   1.48   1.31
ss_hot    1.64   1.47   1.70   1.51
========  =====  =====  =====  =====

Cause
-----

A probe run of the same deck at ss_hot, which also wrote the PFD's nodes, shows where the slope comes from. The widths of qup and qdn at vdd/2 differ by 1.02 ps for each ps of error over ±20 ps and 1.05 over ±100 ps, so the flops and the reset delay are nearly linear. The widths of up and dn differ by 1.56 and 1.48 ps per ps. The first inverters of the up and dn drivers (0.8 µm and 0.55 µm NMOS) drove 24 µm and 12 µm of gate, so up_mid and dn_mid did not finish their swing inside a pulse of about 300 ps, and the output pulse grew faster than the flop pulse that made it.

Fix
---

mn_up_a and mp_up_a are now 2u/4u and mn_dn_a and mp_dn_a 1u/2u, a fanout of 4 into the output stages. A probe run then gives output widths that differ by 1.09 and 1.10 ps per ps, and a run of the deck at ss_hot gives gains of 1.17, 1.19, 1.17 and 1.21. The outputs now keep the whole flop pulse, so ``signoff sim signoff/pll.toml pfd --corner ss_hot`` gave a reset delay of 304.7 ps, over the 300 ps limit. r_reset was shortened from 9.5 µm to 7 µm. The pfd bench then gives these figures, with every pfd row met.

========  ===========  ==========  =============
corner    reset delay  long delay  power
========  ===========  ==========  =============
tt        211.6 ps     1122 ps     92.2 µW
ss_hot    279.2 ps     1429 ps     82.2 µW
ff_cold   164.5 ps     876 ps      104.2 µW
========  ===========  ==========  =============

With both changes, ``signoff sim signoff/pll.toml pfd_charge --corner C`` gives:

========  =====  =====  =====  =====
corner    prop   prop   int    int
          20 ps  100ps  20 ps  100ps
========  =====  =====  =====  =====
tt        1.20   1.20   1.17   1.18
ss_hot    1.22   1.23   1.24   1.24
ff_cold   1.23   1.15   1.23   1.16
========  =====  =====  =====  =====

The four pfd_charge rows are still missed at every corner. The offset bench's nominal static phase error (``signoff sim signoff/pll.toml offset --corner C --samples 0``) moved from −1.2 ps to +18.0 ps at tt and from −36.4 ps to +13.1 ps at ss_hot. With mismatch (``signoff sim signoff/pll.toml offset --corner tt``) the ten samples give 1.3 to 24.5 ps, against 1.7 to 8.9 ps before, so static_phase_error is still met with less margin. ``signoff sim signoff/pll.toml pump_trim --corner C`` meets both rows at every corner (trim_up and trim_dn errors of −0.30 and −1.15 % at tt, −0.68 and −3.07 % at ss_hot, −0.48 and −0.97 % at ff_cold).

What is left
------------

The rest of the slope is in the pumps and depends on the timing of the switch gates, which the PFD sets. Hand runs at ss_hot with the PFD replaced by ideal drive pulses (reset pulse 250 ps, upb and dnb the exact complements of up and dn) give:

====================================================  =====  =====  =====  =====
drive                                                 prop   prop   int    int
                                                      20 ps  100ps  20 ps  100ps
====================================================  =====  =====  =====  =====
complementary, 40 ps edges                            1.05   1.04   1.03   1.05
complementary, 70 ps edges                            1.10   1.06   1.10   1.07
complementary, 100 ps edges                           1.14   1.09   1.12   1.08
dump switches off before and on after, 100 ps edges   1.27   1.19   1.20   1.13
output switches on before and off after, 70 ps edges  1.05   1.02   1.06   1.04
====================================================  =====  =====  =====  =====

The runs point at the intervals in which both switches of a pair are off. In each, xp or xn of pump_prop moves by about 0.1 V at ss_hot before the current finds a path again. In the PFD as it stands, up rises about 90 ps before upb falls at ss_hot, so the PMOS pair of each pump is open at the start of every pulse, and dn falls about 50 ps before dnb rises, so the NMOS pair is open at its end (all at vdd/2, zero error). Four further cuts were tried in the same way and not kept:

- Doubling every driver stage moved the gains to 1.21 to 1.26, because the heavier load on qup and qdn made the flop widths themselves differ by 1.07 ps per ps.
- up from a NAND of qup and up_inv2 (and dn from a NOR of qdn and dn_inv2), so that the dump switch turns off after the output switch turns on, delayed up by 90 ps at ss_hot, and up did not rise at all for errors below 100 ps.
- Driving the reset NAND from ideal copies of qup and qdn left the gains at 1.17 to 1.20, so the NAND's load on the flop outputs is not the cause.
- A weaker pull-up for up (mp_up_b 6u or 3u) and pull-down for dn (mn_dn_b 2u or 1u) shortened the open intervals by 25 to 30 ps at the first size and gave 1.16 to 1.21.

The most promising cut takes the output-switch gates from the flops' evaluated nodes: upb two inverters from up_y (3u/1.5u, then the 16u/8u stage) and dn three from dn_y. up_y falls one gate before qup rises and rises well after qup falls, so each output switch turns on before, and off after, its dump switch. In a hand run at ss_hot the widths of upb and dn then differ by 1.02 and 1.00 ps per ps over ±20 and ±100 ps, and the gains are 1.06, 1.04, 1.14 and 1.09. It was not kept, because up_y rises about 230 ps after qup falls at ss_hot, so dn is 487 ps wide with the edges aligned and pfd_reset_delay, which reads the widths of up and dn, would fail. The Y nodes would need a faster return after reset, and the integral pump a few percent more, before this cut can stand. After such a change the pfd, pfd_charge, pump_trim and offset benches must be run again at every corner.
