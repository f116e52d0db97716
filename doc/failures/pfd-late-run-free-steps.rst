PFD late run on free steps
==========================

The model bench's PFD deck was split into a timing run on 50 ps steps and a late-flag run on free steps of up to 1 ns, which took the PFD decks from 104 to 123 s to 62 to 67 s a corner with the same model fits at every corner. The loop bench's own fit runs the same deck with one skew of 1 ns each way, and in the clean-clone CI of commit d6dd424 it stopped at ss_hot with "late is never set up to 1e-09 s of phase error".

Cause
-----

The late threshold sits near 0.95 ns at ss_hot, so at 1 ns the late flag is a short pulse, and free steps did not resolve it. The loop bench's fit had been run at tt alone before the change landed.

Fix
---

The split was taken back in commit 6173466, so the whole schedule runs on 50 ps steps again. The CI of 6173466 on six cores exited 0 with the loop bench at every corner. A deck shared by two benches is checked through both benches at every corner before a change to it lands (``doc/cpu-model-blocks.rst``).
