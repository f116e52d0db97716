Bandwidth after trim without the charge gain of the PFD and pumps (pll_control, model)
=====================================================================================

The locked rows bandwidth_low and bandwidth_high took the loop gain from the model's pumps, which delivered their DC unit current times pulse width. The controller's trim holds two DC pump units into vp, so it measures Kvp·I·R at DC as well. Near the lock skew the PFD and pumps deliver more charge per ps of phase error than that, so the transistor loop runs at a wider bandwidth than the model and the trim assumed. ``benches/pfd_charge.sp`` had shown 1.15 to 1.25 times around zero error, and ``model_charge_fit`` in ``signoff/pending`` named the missing fit.

Measurement
-----------

``benches/model/charge.sp`` runs the bias cell, the PFD and both pumps at codes 24 and 5 with vp held at vref and vi at vmid, one phase error a cycle: −500, −200, −20 to +50 ps in 10 ps steps, +200 and +500 ps. The model bench (and the loop bench's narrow fit) finds where the integral pump's charge crosses zero, which is the lock skew, and takes each pump's least-squares slope over ±20 ps about it. The slope over code times the mean DC unit current from ``benches/model/pump.sp`` is the charge gain. The knee of the fitted charge curve comes from the chord over ±500 ps. The project rows bandwidth_charge_low, bandwidth_charge_high and phase_margin_charge take the loop arithmetic of ``wicktail/loop.py`` at the trimmed codes with the measured gains.

With the trim constant at 0.83 (``signoff sim signoff/pll.toml model --corner C`` on the tree of commit fd34cef):

========  =========  ==========  ==========  ================  ================  ======
corner    lock skew  prop gain   int gain    bandwidth, DC     with the gains    margin
========  =========  ==========  ==========  ================  ================  ======
tt        +20.3 ps   1.307       1.260       1.825–2.014 MHz   2.354–2.604 MHz   67.35°
ss_hot    +17.3 ps   1.239       1.347       2.045–2.290 MHz   2.516–2.815 MHz   65.65°
ff_cold   +21.7 ps   1.259       1.216       1.861–2.056 MHz   2.313–2.567 MHz   67.47°
========  =========  ==========  ==========  ================  ================  ======

bandwidth_charge_high failed at every corner. The proportional gain rises with the skew (1.17 to 1.19 at 0 ps, 1.26 to 1.35 at +25 ps), so a lock skew moved toward zero lowers the bandwidth by up to 9%.

Fix
---

- The model's pumps add (gain − 1)·code·I_unit·min(lead, knee) to Cp or Ci at the second rising edge of each cycle, so their charge per cycle rises at the fitted gain near lock and at the DC current beyond the knee (``model/pump_prop_model.sv``, ``model/pump_int_model.sv``). ``loop.from_fit`` takes the gains, so the locked rows, the noise budget and the project rows read the same loop gain.
- The controller divides its trim scale by CHARGE_GAIN = 1.32 (``rtl/pll_control.sv``), which takes the effective constant from 0.83 to 0.629. The value was chosen from the gains at lock skews of 0 and +25 ps at the three corners, where a mirror of the trim in Python on the fits of fd34cef put the bandwidth at 1.655 to 2.268 MHz, 10% inside either limit.

This was the first attempt, and it met every row.

Result
------

``signoff sim signoff/pll.toml model --corner C`` on the tree of commit 0c502dc. The bandwidth and margin columns give the locked rows and the project rows alike, since both take the same gains. The skew columns are the bench's notes with the gains measured at 0 and +25 ps, where the least phase margin is 59.7° (ff_cold, 0 ps). The jitter rows moved to 0.39, 0.41 and 0.32 ps.

========  ================  ======  =================  =================  ==========
corner    bandwidth         margin  skew 0 ps          skew +25 ps        lock time
========  ================  ======  =================  =================  ==========
tt        1.820–2.005 MHz   65.43°  1.655–1.814 MHz    1.875–2.065 MHz    64.1 µs
ss_hot    1.948–2.233 MHz   65.01°  1.874–2.145 MHz    2.032–2.331 MHz    64.7 µs
ff_cold   1.800–1.979 MHz   63.85°  1.763–1.911 MHz    1.800–1.979 MHz    64.0 µs
========  ================  ======  =================  =================  ==========

The loop bench (``signoff sim signoff/pll.toml loop --corner C`` on the same tree) runs its transistor decks at the new trim code, 18 in band 8 at tt. The settling deck's operating point at that code passed a singular matrix while ngspice's gmin stepping ran, and the bench stopped on the warning although the stepping completed, so the bench now leaves out only such warnings inside completed gmin stepping.

========  ==========  =========  =====  ====  ===============
corner    settling    hold       count  sign  model agreement
========  ==========  =========  =====  ====  ===============
tt        1125.0 ns   20.4 ps    0      1     12.6%
ss_hot    662.5 ns    12.8 ps    0      1     13.9%
ff_cold   962.5 ns    28.8 ps    0      1     11.9%
========  ==========  =========  =====  ====  ===============

Before the change the settling took 962.5, 187.5 and 925.0 ns and the agreement was 16.6, 11.9 and 12.6%. The lower real bandwidth slows the settling but keeps it inside 1500 ns. The logic bench passes its 14 cases, with the trim cases at 1.7 and 0.25 times the nominal gain in place of 2.2 and 0.3, since the nominal code is now about 19. The lock bench was not run here. Its fit now runs the charge deck and its copy drift takes the fitted charge of each copied pulse.

The charge deck takes about 42 CPU-seconds a run on an idle core (37 to 52 beside other work). It runs in the model bench (three corners and again for the fault bank_msb_oversized), the loop bench (three corners) and the lock bench's fit, about 7 CPU-minutes over the whole CI. Folding the same cycles into the model bench's PFD deck, with vp and vi held, was tried first at tt and cost about 35 CPU-seconds. At that deck's default tolerance the charge of a cycle came out uneven, with slopes of 0.75 to 1.84 mA between adjacent 10 ps steps where the charge deck, at a reltol of 1e-4, gives 1.11 to 1.44 mA, so it was not kept.
