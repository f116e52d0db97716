Model bench VCO staircase stopped at ss_hot once the swing detector loaded the tank (model bench)
================================================================================================

With swing_detect added on the tank of ``benches/model/vco.sp``, the upper staircase (bands 15 to 8) at ss_hot stopped at 64 ns, at a band step, on a time step too small (``signoff sim signoff/pll.toml model --corner ss_hot`` on the tree of commit 743c474), while tt and ff_cold ran through. Copies of the deck cut at 80 ns ran through with ``reltol=2e-3``, ``chgtol=1e-16`` or ``xmu=0.45``, and not with a larger ``gmin``, a smaller ``abstol`` or a lower ``rshunt``. The relaxed ``reltol`` was tried first and went through a whole CI run (commit e67dc49). It moved the fitted bands by up to 1.3 MHz at ff_cold against the default, so the ten transistor cycles of the loop bench started from a preset that was off, lock_sign missed at ff_cold and the model's cold start at ss_hot left the fitted table in band 4. The deck now keeps the default ``reltol`` and sets ``chgtol=1e-16``. With it the model bench meets every row at ss_hot and tt, and the loop bench at ff_cold meets lock_sign with 10.2% of agreement (``signoff sim`` on commit 9344a7d).

The finer charge tolerance applies at every corner and cost time: a copy of the lower staircase at tt took 826 s of CPU with it and 696 s without it, and the fitted frequencies differed by 0.43 MHz on average between the two. The scratch run without it at ss_hot named the node in trouble, the branch of the detector's own ideal supply source (``vdetector#branch``). The detector's supply now has 1 Ω of wiring (``rdetector``), which drops 25 µV at its 25 µA, and the deck keeps the default tolerances. A copy of the upper staircase at ss_hot then ran through in 533 s of CPU against 585 s with the finer charge tolerance, and the frequencies at the end of each plateau differed from that run's by 0.09 MHz on average and 0.12 MHz at most (scratch copies of the decks of the CI run of commit a7ebd75).
