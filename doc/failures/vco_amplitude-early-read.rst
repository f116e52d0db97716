Early end of the VCO amplitude bench read the swing low at ss_hot
=================================================================

The amplitude bench ran every corner to the first reading edge at 148 ns, although the start code passes at every CI corner and ok sets at 25.7 ns at tt. To save that time the bench was made to pause every 20 ns from 60 ns and end once ok had been high for the whole 20 ns before. At tt this ended at 60 ns with vco_swing 0.71705 V against 0.71634 V at 148 ns. At ss_hot it ended at 80 ns with 0.67596 V, where the CI run of commit 68fb714 read 0.680 V at 148 ns, because the tank's swing was still rising there: its peak over the 20 ns windows ending at 40, 60 and 80 ns was 0.6620, 0.6714 and 0.6760 V (`signoff sim signoff/pll.toml vco_amplitude --corner ss_hot`).

The bench now also requires the peak of the last 20 ns to be within 1 mV of the 20 ns before. At ss_hot it then ends at 140 ns with 0.67994 V, and at ff_cold at 80 ns with 0.71932 V (0.719 V at 148 ns in that CI run). At tt it still ends at 60 ns. Since the rise shrinks by about half in each window, the swing read is within about 1 mV of the swing at the reading edge.
