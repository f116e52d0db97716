Offset search in one transient moved the static phase error
============================================================

The offset bench found the skew of zero integral charge in three runs from the operating point (skew 0, ±40 ps, then a secant step), each 51 ns long. To save the two extra starts we ran the same three skews in one transient, altering the divider source while the run was stopped 1 ns before the next reference edge, with no settling cycle between segments. At tt with nominal devices this gave +18.58 ps against +17.99 ps from the three runs. The first segment read the same drift as the first run (−108.55 µV a cycle), but the third read −10.65 µV a cycle at 17.02 ps where the separate run read −6.05 µV at 17.08 ps.

The proportional path holds the memory: R is 2.5 kΩ and Cp 4.4 pF (loop_filter at tt), so vp settles with a time constant of about 11 ns, close to one reference period, and the mean of vp moves by about 8 mV between skews of 0 and 40 ps. A segment that starts from the previous skew's vp reads a different drift on vi than a run that starts from the operating point. We kept a separate run for each skew and cut the count of runs instead. The second run is placed at the skew that the first drift gives with a slope of 6.4 µV a cycle for each ps, and the result is the secant through both runs. At tt this gave +18.10 ps in two runs (`signoff sim signoff/pll.toml offset --corner tt --samples 0`), 0.11 ps from the three-run figure, since the secant now spans 0 to 17 ps, where the drift is nearly straight.

A shorter run with one cycle between the drift windows in place of two was tried as well. It saved a third of the offset bench's CPU time, but over the same ten samples it read 0.10 to 0.36 ps lower at tt and from 0.03 ps higher to 0.53 ps lower at ss_hot, since vp is further from its settled mean in the earlier window. The bench keeps two cycles. With them the ten samples give 1.31 to 24.32 ps at tt and 2.13 to 24.43 ps at ss_hot (`signoff sim signoff/pll.toml offset --corner ss_hot` on the tree of commit dc36b4a and `--corner tt` on that of commit ee898f7, whose search is the same).
