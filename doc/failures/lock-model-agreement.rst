Model against the whole-transistor lock run (lock)
==================================================

The row lock_model_agreement compares the model loop with the lock bench's own run at tt. The post script fits band 8 and the PFD, pumps, bias and divider with the loop bench's block decks, reads the first phase error after the train is selected and the drift of the last two divided edges before it, and runs the model from that error and drift over the first 40 reference cycles. The transistor run settles in 16 cycles, so the window holds its settling two and a half times over, and after it both runs only hold their static error.

The first comparison gave the model the drift as read, 7.95 ps a cycle, and missed the specification's 20% with 21.1% (``python3 -m wicktail.lock_model`` by hand on the record of the CI run of commit 5071855, with band 8 fitted at tt by the script's own block decks before the correction below was added, schematic with the bank extracted). The model corrected faster at first, crossed zero at cycle 11 and overshot to +79 ps, while the transistors came in from below and held +14 ps. The model needed vi at 0.607 V for that drift, where the transistors had 0.628 V at the train.

The cause is the kit multiplexer that passes the divider's own edges to the PFD before the train. Its copies reach the PFD 116 ps after the divider's edges, so every copied edge gives a dn pulse of that width. Each pulse pulls vp down by about 10 mV, which relaxes back to vref with R Cp (11 ns), and the pulses together slow the oscillator by Kvp Q R a cycle. The model's reference copies the divided edges at the same instant and pumps nothing, so it took the whole drift from vi. Once the train is in, the copies stop, so the drift that the transistors carry into the train is not the one read before it.

The post script now reads the copy's lag from the record and takes the drift that the pulses add out of the drift that the model is given. With the fit at tt this is 18.4 ps a cycle (the proportional path's 18.8 ps less the 0.4 ps that the last pulse's step of vi still adds after it), so the model starts from −10.4 ps. It then needs vi at 0.632 V against the transistors' 0.628 V, settles in 200 ns as the transistors do, and differs by 2.3% at most over the 40 cycles (``signoff sim signoff/pll.toml lock --corner tt`` on the tree of commit e31759d, schematic with the bank extracted, whose transistor record is the same as that of the CI run). The part of the last pulses' relaxation that still falls after the train, about 6, 2 and 0.6 ps in the first three cycles (estimated from R Cp, not run), is not given to the model and stays in that figure.

The lock deck keeps the multiplexer, because its start-up edges then meet a reference edge at nearly the same instant, and the whole run stays one start-up.
