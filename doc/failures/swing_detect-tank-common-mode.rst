Threshold on the tank higher than on a pure sine (swing_detect)
===============================================================

In ``make crossings`` on the tree of commit 743c474 the amplitude step at ss, −40 °C and 1.14 V (bench ``vco_amplitude``, bank extracted) raised the tail code from 0 to 3, and the tank then swung 0.688 V differential peak, but ok still read low 400 ns after the last step, although the detector's own bench put its rising threshold at 0.651 V at that corner. A scratch copy of the same deck with the detector's inner nodes saved showed its first stage (o1) still creeping up at the reading, so the tank stood just at the detector's threshold there. A second copy that starts at code 3 reached 0.694 V and set ok. On the tank the threshold was therefore 0.688 to 0.694 V, about 40 mV above the bench's.

Cause: the tank's common mode is not flat. In the same runs it dips at each peak of the swing and rises at each zero crossing, at twice the oscillation frequency: the dip at the peaks is 5.1% of the differential peak at ss_cold_low (code 3), 4.0% at tt and 3.4% at ss_hot (code 0, scratch copies of ``benches/vco_amplitude.sp`` with both tank sides written out). The detector's NMOS pair conducts only near the peaks, so it sees each side's peak above the dipped common mode, while its replica compares against the mean common mode plus the offset. The bench drove a pure differential sine with a flat common mode and so did not show it. The resistive common-mode sense (cms) follows the ripple only in part: its replica gate was held by CG to vss, so ROF shunted cms at 2f0.

Fix: the bench's drive now carries the tank's common-mode ripple as a 2f0 cosine of 3% of the differential amplitude. With it the bench gives 0.691 V at ss_cold_low on the old cell, where the oscillator's own run found 0.688 to 0.694 V. CG now sits across ROF (gref to cms) instead of gref to vss: it filters the offset current's noise as before and lets the replica gate follow cms at 2f0, which takes 10 mV off the ripple's effect (bench at tt with 4.5% ripple: 0.707 V before, 0.697 V after, both with ROF at 22.8 µm). ROF was shortened from 22.8 to 21.8 µm to bring the threshold back to 0.65 V with the ripple. Scratch runs of the bench at the seven corners then gave 0.640 to 0.663 V. Sense capacitors from each tank side to cms (cap_cmim of 1.2 and 1.6 µm) were tried as well, with CG across ROF, and did not move the threshold (ss_cold_low with 40 mV of ripple: 0.708 V without them, 0.708 V with either), while they loaded the tank to 9.3 and 11.2 fF a side against 6.7 fF, so they were not kept.

The detector still measures each side's peak above the mean common mode, so its threshold on the tank moves with the shape of the ripple from corner to corner; the amplitude step's own row, vco_amplitude_ok, judges it on the tank at every corner.
