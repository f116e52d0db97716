vref follower output resistance above 25 ohm
============================================

The first bench run (bias, tt) moved vref by 2.31 mV with 83.4 µA sunk (27.7 Ω) and by 7.77 mV with 200 µA sunk (38.8 Ω), against the 2.1 mV limit. The NMOS input pair at 20u/1u had gm/gds of only 23, so the first stage gave a gain near 21 and the closed-loop output resistance, about 1/(gm of the output device × first-stage gain), stayed near 25 Ω. The input pair was made 80u/4u, the PMOS output device was widened to 28 units for gm, and the output sink was raised to 230 µA and cascoded so that 200 µA sunk still leaves the output device in control. The bench (bias, tt) now gives a move of 1.08 mV at 83.4 µA sunk and 18.8 Ω at 200 µA sunk.
