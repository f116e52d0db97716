Beta multiplier noise reached vref through the follower's amplifier tail (bias)
===============================================================================

With the follower's amplifier current doubled (MA0 at 12 units, loads at four units) the bias bench on a scratch netlist still gave 20.4 nV/√Hz at 100 kHz at ff_hot_low. The noise breakdown put MB3 and MB4 at 3.4 nV/√Hz each and MB1 at 2.1, beside 13.2 from RF. An AC current injected at pb moved vfilt by 2.7 µV per nA and vmid by only 0.02 µV, and with MA0's gate fed from nb through a large RC in a scratch copy the response at vref fell by a factor of 50. The tail current noise moves ota_tail, which couples into vfilt through the large gate capacitance of MA2, while MA1's gate sits on the low-impedance vref. MA0's gate is now fed from nb through 4 MΩ of rppd with 2 pF (RA, CA), shorted by MP9 while pre is high, and the input pair was widened to 160u/4u. The bench gives 18.0 nV/√Hz at ff_hot_low and 16.4 nV/√Hz at ss_hot.
