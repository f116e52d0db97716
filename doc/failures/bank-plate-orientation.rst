Bank capacitors turned the same way on both sides (vco_bank)
============================================================

The first extraction of the drawn bank (``signoff run signoff/vco_bank.toml``, Magic's capacitance extraction) gave 41.7 fF from outn to ground against 33.5 fF from outp. The schematic had every switched capacitor with its top plate toward outp (CA on outp, CB from the switch node to outn) and the single 790 fF fixed capacitor with its bottom plate on outn, so outn carried all the Metal5 bottom plates that sit over the substrate. A tank whose two sides differ by 8 fF turns common-mode disturbance on the supply into phase noise and moves the crossing of the LO buffer.

Every switched capacitor now has its top plate on its tank node and its bottom plate on the switch node, and the fixed capacitor is two 16.18 µm halves turned against each other (395 fF each, the same total). The layout draws both sides of each bit from one loop, mirrored about the centre line. The next extraction gave 39.5 fF from outp to ground and 39.6 fF from outn, and 6.9 and 6.8 fF from each tank node to the switch nodes of bit 3. The bottom plates now load the switch nodes, where the switch shorts them when the bit is in.
