Swing threshold too high and drifting with temperature in the first cut (swing_detect)
=====================================================================================

In the first cut the replica was two devices of the pair's own size, and a scratch bisection deck of the form of benches/swing_detect.sp found no threshold at tt, since ok stayed low up to 0.779 V differential peak. The pair conducts only near the tank's peaks, so at equal width its mean current matches the replica's only when the peaks stand well above the replica gate. With the replica cut to one 0.4 µm device, a fifth of the pair, the same deck gave 0.671 V at ff_cold, 0.685 V at tt and 0.704 V at ss_hot, with R2 at 27.5 kΩ and ROF at 85 kΩ. The rectifier's own offset falls with temperature, while the offset current carried too large a PTAT share, so the threshold rose by 33 mV from −40 to 125 °C. R2 at 36 kΩ turned the drift over (0.647, 0.641 and 0.637 V). R2 is now 43 kΩ and ROF 97 kΩ, with the bandgap mirrors widened to 8 µm for headroom at 1.14 V, and ``signoff sim signoff/pll.toml swing_detect`` gives 0.6647 V at ff_cold, 0.6538 V at tt and 0.6444 V at ss_hot.
