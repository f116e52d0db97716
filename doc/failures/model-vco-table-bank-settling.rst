Short VCO staircase read bands low after the bank's top bit turned off (model bench)
===================================================================================

A short staircase of the model bench measured bands 0 and 15 whole and the two vi ends of every other band, climbing all sixteen bands at vlo and coming back at vhi with 6 ns after each band change (``python3 -m wicktail.model_bench --corner tt --fit-only`` by hand, bank extracted, on the tree between commits 4f6405f and d7ce7d6). Against the full staircase at tt, bands 7 down to 1 read 0.5 to 1.4 MHz low at vhi, and the table moved by up to 1.43 MHz. On the way back the top bit turned off between bands 8 and 7, and a switch that turns off leaves its capacitor nodes to charge towards the tank's common mode through the 31 kΩ bias resistor of its bit. The top bit's eight units take tens of ns to settle, so the next seven bands were read while the off capacitance still drifted. The full staircase never changes the top bit inside a run.

An earlier try, which alternated the two vi ends band by band with 7 ns after every large step of vi or vp, read points after those steps up to 1.6 MHz high, so a step of more than 0.15 V keeps its 12 ns.

The run now walks bands 0 to 7 first and bands 8 to 15 after them, so the top bit changes once and turns on, and it follows a Gray code within each half, so one lower bit changes at a time. With 7 ns after each band change and each small step and 12 ns after a larger one, the table at tt moved by 0.95 MHz at most from the full staircase's, and Kvp and Kvi by 2.5% and 2.6% (doc/vco-table.rst).
