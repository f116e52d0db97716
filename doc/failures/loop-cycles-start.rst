Ten-cycle transistor run pushed off lock at its start (loop)
===========================================================

The first runs of ``benches/loop/cycles.sp`` at tt (``python3 -m wicktail.loop_bench --corner tt`` by hand, band 10, codes 28 and 5) used the lock bench's start, a single reference pulse 0.3 ns after the last power-up edge of the divider. The PFD then held dn from the first power-up edge at 1.1 ns to that pulse at 4.1 ns, which pulled vp down to 0.16 V and vi down by 18 mV before the train began. The phase error went from −100 ps to +187 ps within three cycles, and the power-up edge at 3.7 ns fell inside the counting window, so the run gave count_error = 1. We now meet every power-up edge with its own 0.6 ns reference pulse, timed from the first pass so that both PFD inputs switch together, and the count opens halfway between the last such pulse and the first train edge. A power-up edge is one followed by the next within 10 ns, or one within 1.2 times the fitted start-up time of the oscillator.

With the model bench's tt fit (vi preset 0.633 V) vp was still 0.48 V at the train start. A 4 ns run that saved up and dn showed the cause: the divider's output sits high at the operating point, and the PFD's first-stage nodes, set high by ``.ic``, are then the state of a flop that has just been clocked, so dn rose at 0.26 ns. Both decks now set the first-stage nodes low, the idle state with the clock high or low, and dn stays low until the first divider edge. The same tt run then gave count_error = 0, correction_sign = 1 and a phase error of −100, −91, −76, −60 and −45 ps over the first five cycles, against −100, −88, −74, −61 and −49 ps from the model. vp still moves by about 10 mV while the oscillator starts.

The separate passes that timed these pulses each simulated the start-up again. The deck now lets the PFD's reference input follow the divider's output until the train is placed, so each power-up edge meets a reference edge at the same instant with no pass to find it, and the whole run is one start-up (``loop-corner-agreement.rst``). The count still opens halfway between the last edge that the reference followed and the first train edge.

The reference that follows the divider is a behavioural source (``bref``), which copies the divider's output to the PFD with no delay until the train is switched in and the kit buffer's output after that. We tried a kit multiplexer (sg13g2_mux2_2) in its place, so that the path from the bench's buffer to the PFD would be all kit cells. Its copies reached the PFD 150 to 260 ps after the divider's edges (buffer and multiplexer together, 195 ps at tt, 264 ps at ss_hot, 150 ps at ff_cold), so every copied edge gave a dn pulse of that width and pumped charge each cycle. The divided period read before the train rose to 12.522, 12.535 and 12.511 ns, a preset drift of 21.7, 34.6 and 11.1 ps a cycle against −0.5, 1.1 and −5.5 ps with the behavioural source, and the ten cycles gave correction_sign −1 and step differences of 103, 168 and 75% at tt, ss_hot and ff_cold (``python3 -m wicktail.loop_bench --corner C`` by hand on the tree of commit 2e2fbf2 with the multiplexer, schematic with the bank extracted). The behavioural source stays, and ``signoff/pending`` lists it (``loop_cycles_reference_source``).
