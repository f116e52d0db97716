Noise budget run by hand simulated the schematic bank (wicktail/noise.py)
=========================================================================

Run by hand (``python3 -m wicktail.model_bench --corner tt`` or ``python3 -m wicktail.noise``), the noise budget built its netlist from ``build/xschem`` alone, so the VCO of its ISF deck had the schematic bank, while signoff and the block decks simulate the joined extraction. At tt the ISF deck in band 8 then ran at 2464.3 MHz instead of the 2400.7 MHz of the CI run of 2ca7729, and the budget moved to other bands (11 at N = 30 and 7 at N = 31, where the CI run took 8 and 4). Signoff runs were not affected, since they pass their own netlist.

The budget run by hand now takes ``build/extracted/vco_bank_joined.spice`` in place of the schematic bank whenever it exists, as the block decks do. A run by hand at ff_cold (N = 31, Ip code 24) then gave −114.68 dBc/Hz at 1 MHz and the same ISF linearity figures (0.7489 and 1.0396) as the CI run, which gave −114.67 dBc/Hz.
