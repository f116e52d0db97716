vref follower lost phase margin with the faster amplifier (bias)
================================================================

After the amplifier of the vref follower was doubled in current and widened, the loop gain of a scratch copy of the bias netlist, with the loop broken at the gate of MA1, crossed unity at 27 MHz with 26° of phase margin at ff_hot_low (15 MHz and 41° before the change). The noise of vref then peaked at 108 nV/√Hz near 40 MHz, against 31.6 nV/√Hz at 16 MHz before, although the bench figures at 100 kHz and 1 MHz were met. The 2 pF Miller capacitor no longer held the unity-gain frequency below the output pole, and above the loop bandwidth the mirrored noise of the load-following sink (MO4 to MO7, times the 23 units of MO2) reached vref unsuppressed. CC was raised to 6.6 pF and MO2 and MO7 were lengthened to 2 µm, which puts the ngate pole below the loop bandwidth. The loop now has 68° to 87° of phase margin at the seven corners, and the noise of vref peaks at 21 to 25 nV/√Hz between 21 and 45 MHz.
