vref follower lost phase margin with the faster amplifier (bias)
================================================================

After the amplifier of the vref follower was doubled in current and widened, the loop gain of a scratch copy of the bias netlist, with the loop broken at the gate of MA1, crossed unity at 27 MHz with 26° of phase margin at ff_hot_low (15 MHz and 41° before the change). The noise of vref then peaked at 108 nV/√Hz above 10 MHz, against 31.6 nV/√Hz at 16 MHz before, although the bench figures at 100 kHz and 1 MHz were met. The 2 pF Miller capacitor no longer held the unity-gain frequency below the output pole, and above the loop bandwidth the mirrored noise of the load-following sink (MO4 to MO7, times the 23 units of MO2) reached vref unsuppressed. CC was raised to 6.6 pF and MO2 and MO7 were lengthened to 2 µm, which gave 68° at ff_hot_low, but vref still peaked at 25 nV/√Hz near 24 MHz, 18 nV/√Hz of it from MO4 to MO7. A 5 pF cap_cmim on ngate (CN) now holds the sink path below the loop bandwidth. The loop has 61° to 77° of phase margin at the seven corners, and the noise of vref between 100 kHz and 100 MHz is highest at 100 kHz at every corner (18.0 nV/√Hz at ff_hot_low).
