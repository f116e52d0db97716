Offset search read large skews through a wide secant (offset)
==============================================================

The offset bench ran two full runs a sample, the first at zero skew and the second at the skew that the first drift gives with a slope of 6.4 µV a cycle for each ps, and took the secant through both. Where the skew is large the secant spans the whole curved stretch of the drift from 0 to about 27 ps. At ss_hot the slope is nearer 7 µV than 6.4, so the second run also overshoots, and the worst of the ten samples read 24.43 ps (CI of commit 5071855).

The search now runs until a secant step is under 2 ps, for at most four runs. The first run, which only places the second, counts one cycle between its drift windows instead of two and stops 12.5 ns earlier. Its drift then moves the secant's slope by a few percent, which moves the result by a few hundredths of a ps once the second run lands within 2 ps. The worst ss_hot sample (sample 6) took three runs, at 0, 27.0 and 24.09 ps, with a last step of 0.05 ps, and reads 24.14 ps. The ten samples give 2.08 to 24.14 ps at ss_hot and 1.36 to 24.24 ps at tt (``signoff sim signoff/pll.toml offset --corner ss_hot`` on the tree of commit 29e594c and ``--corner tt`` on that of commit a38ccd5, whose search is the same for these samples, schematic with the bank extracted), against 2.13 to 24.43 and 1.31 to 24.32 before. The nominal run at tt reads 18.21 ps against 18.10, and took 27.6 CPU-seconds against 36.4 for the old deck run beside it.

A search that stops after four runs with a longer step prints its skew with 1 ns added, which fails static_phase_error. A secant that places the next skew beyond 60 ps (twice the row's limit) also ends the search, so a pump fault costs two or three runs a sample. With the fault of pump_int_down_bit2_half applied, the ten samples at tt read 60.96 to 94.32 ps, all failing static_phase_error (``signoff sim signoff/pll.toml offset --corner tt`` in a patched copy of the tree of commit a38ccd5).
