PFD bench found no operating point at ss and −40 °C (pfd)
==========================================================

The first crossing run of bench pfd at ss_cold_low (``signoff sim crossings/pll.toml pfd --corner ss_cold_low``, ss, 1.14 V, −40 °C) stopped before its transient with "Transient op failed", so none of the six pfd rows got a value. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with the node voltages at NaN. The same deck failed in the same way at ss and −40 °C with 1.2 V, but found its operating point at ss and 27 °C and with tt or ff transistors at −40 °C, all at 1.14 V. Each of the five cases of the deck also found it when run alone at ss_cold_low. The cell is not at fault. Newton needs more than the default 100 iterations for the five PFDs together, and with 200, 400 or 1000 the run converges and gives the same figures. The deck now sets ``.option itl1=400``. At ss_cold_low it then gives a reset delay of 261.8 ps and every late flag right. At tt, ss_hot and ff_cold the deck's 21 printed figures are the same with and without the option, except two at ff_cold that differ in their last digit (``signoff sim signoff/pll.toml pfd``, reset delay 196.96, 232.70 and 161.94 ps).
