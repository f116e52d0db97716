Trim constant from tt set too wide a bandwidth at ss_hot (pll_control)
======================================================================

With the extracted bank, the model bench at ss_hot (`signoff sim signoff/pll.toml model --corner ss_hot`, trim constant 0.901) gave bandwidth_high 2.549 MHz against the limit of 2.5 MHz. The trim reads Kvp from a chord over ±0.27 V of vp, and at ss_hot that chord is 0.810 of the slope at vref on average (0.734 in band 15), against 0.898 at tt. A constant taken from the tt mean therefore reads the gain about 10% low at ss_hot and sets the code about 10% high.

The constant (CHORD_RATIO in rtl/pll_control.sv) is now 0.83, between the tt and ss_hot means, which lowers every corner by 8%. The same runs with 0.83 gave 1.82 to 1.97 MHz at tt, 2.00 to 2.39 MHz at ss_hot and 1.83 to 2.02 MHz at ff_cold, and the logic bench still passes its 14 cases.
