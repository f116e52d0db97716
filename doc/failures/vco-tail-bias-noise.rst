VCO tail carries the beta multiplier's noise to the tank (vco_core, bias)
========================================================================

The first noise budget at tt (``python3 -m wicktail.noise --corner tt``, run build/noise/tt, schematic, fit from the model bench's block decks) put the free-running VCO at −103.1 dBc/Hz at 1 MHz, against the −112 dBc/Hz that the plan's noise budget gives the VCO, and at −101.7 dBc/Hz at ff_cold. The largest source was the bias cell's beta multiplier core (MB3, MB4, MB1 and RS), whose noise reaches the 1.39 mA PMOS tail through the unfiltered vbias_tail mirror as 0.94 nA/√Hz of tail current at 1 MHz and 1.95 nA/√Hz at 100 kHz. The tail's pushing turns this slow noise into phase noise. The jitter rows are met all the same (0.99 ps at ff_cold and N = 31 against 1.5 ps).

We tried a 500 kΩ rppd in series with the tail gate inside vco_core and 5 pF of cap_cmim to vdd (3400 µm², corner near 50 kHz). With the budget's tail copy driven through the same RC (a patched copy of the budget, runs build/noise_g/*_filter_seen, schematic), the VCO came to −115.0 dBc/Hz at 1 MHz at tt and −114.0 dBc/Hz at ff_cold and N = 31, and the jitter there fell from 0.99 to 0.36 ps. The filter gain at ss_hot fell from 6.8 to 2.1 dB, because most of the earlier gain was the 2f0 filter acting on the bias noise. ``vco_start`` held its rows at every corner. The change was not kept, because the tail then follows the RC at power-up. A scratch deck of the bias cell and the filtered tail (tt, schematic) put the tail at 90% of its current 11.7 µs after en (13.2 µs at ss_hot), while the controller makes its first count 2.2 µs after en, when the tail carries 22 µA of 1.38 mA.

The fix to make is a bypass of the filter resistor during ``pre``, in the bias cell beside the vref and vgate precharge, with the capacitor kept at the tail gate, and the budget's tail copy driven through the same network. Until then the item stands in ``signoff/pending`` as ``vco_tail_bias_noise``.

The filter is now in the bias cell. The tail reference diode MT1 drives the vbias_tail port through 350 kΩ of rppd (RT) with 20 pF of cap_cmim to vdd (CT), a corner near 20 kHz, and two transmission gates short RT while pre or tail_bypass is high, so the tail settles at power-up and after a code step in 164 ns or less (bias bench at the seven corners). The budget's tail copy is driven from the vbias_tail port, so it sees the filter. The model bench on the tree of commit 743c474 gives the VCO at −113.7 dBc/Hz at 1 MHz at tt and −114.6 at ff_cold (worse of N = 30 and 31, bank extracted), against −100.3 and −98.7 before, and the jitter falls to 0.40 and 0.33 ps. The VCO tail bias is no longer among the six largest sources at tt. The tail filter's benefit at 1 MHz is 5.0 dB at tt and 4.7 dB at ff_cold.
