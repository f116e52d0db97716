Joined varactor fingers lost a third of the bank's Q (vco_bank)
===============================================================

Magic lists each of the bank's 202 transistor fingers as its own device, and with them the VCO staircase of the model bench ran about three times as long as on the schematic (a `signoff sim` of bench `model` at tt on Magic's netlist was at 445 of 956 ns after 22 minutes, where the schematic's whole bench took 17.5). The first joined netlist made each parallel group one device with the summed width and ng equal to the finger count (w=140u ng=28 for a vp varactor). With it, bank_q fell from 55.3 to 31.7 at ss_hot and from 58.7 to 31.7 at ff_cold (`signoff run signoff/vco_bank.toml`). Joining only the switches left bank_q unchanged, so the loss was in the varactors, which use the kit's RF model (rfmode=1). That model's gate resistance does not follow the finger count the way that parallel single fingers do.

wicktail/extraction.py now writes each group as one finger multiplied by m, with the fingers' mean areas and perimeters. bank_q is then 60.13, 55.32 and 58.68 at tt, ss_hot and ff_cold against 60.12, 55.31 and 58.67 on Magic's netlist. On the schematic, whose varactors are written as w=20u ng=4 m=7, bank_q is 48.4 at ss_hot (`signoff sim signoff/vco_bank.toml bank --schematic`). The wiring adds 3% to the bank's capacitance, so most of the rise from 48.4 to 55.3 comes from the finger form of the varactors and not from the layout.
