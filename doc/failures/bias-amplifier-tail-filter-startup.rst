Amplifier tail filter slowed the start-up of the bias cell (bias)
=================================================================

The first filter on MA0's gate used 2 MΩ with 5 pF, shorted by MP9 while pre is high. The bias bench at ss_hot (scratch netlist) then gave startup_ns = 1441, against 632 before the change and close to the 1.6 µs for which the controller holds pre, because the closed switch puts the 5 pF straight onto nb, which the beta multiplier charges with a few µA. Without the switch the amplifier had almost no tail current at the first count and vref missed its final value by 571 mV. The capacitor was cut to 2 pF and the resistor doubled to 4 MΩ, which keeps the corner near 20 kHz. The bench gives 823 ns at ss_hot, and the vref noise at ff_hot_low rose only from 17.9 to 18.0 nV/√Hz.
