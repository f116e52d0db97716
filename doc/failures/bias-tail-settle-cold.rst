Tail current settled too slowly after a code step at ss_cold_low (bias)
=======================================================================

With RT 500 kΩ, CT about 15 pF and a 4u/8u bypass gate, the bias bench on a scratch netlist gave tail_settle_ns = 211 at ss_cold_low against 200. An 8u/16u gate brought 131 ns, but 22 pF with a 12u/24u gate gave 182 ns. During the step tail_ref and vbias_tail stayed within 2 mV of each other and the error fell with a 58 ns time constant, so the limit is the tail gate capacitance over the gm of MT1, which carries only 33 to 53 µA at that corner, and not the switch. CT was held at 20 pF (115 µm a side) with a 12u/8u gate, which gives 164 ns at ss_cold_low and 115 ns at ss_hot.
