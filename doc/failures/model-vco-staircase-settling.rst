VCO staircase of the model bench read the first points low (benches/model/vco.sp)
==================================================================================

The first staircase of the model bench ran one band a run, with 12 ns for start-up and the first point and 8 ns for each further point. At tt in band 9 it read 2384.8 MHz at vi = vlo, where a reference staircase of the same deck with 30 ns plateaus read 2390.1 MHz, and every later point was 0.2 to 0.6 MHz off. The tank common mode and the bias take about 40 ns to settle after the oscillation starts, and each step of vp or vi kicks the varactor gates, which then recover through their 5 kΩ gate resistors with a time constant near 3.5 ns. The deck now starts the oscillator once and walks eight bands in turn (40 ns before the first point, 12 ns after a band change, 8 ns a point and 12 ns after a step above 0.15 V), and the remaining tail of each plateau is extrapolated from three 2 ns windows. Band 9, run second after band 10 in a two-band staircase at tt by hand, then agreed with the reference within 0.5 MHz at every point, and its Kvp, Kvi and both chords within 0.4%.
