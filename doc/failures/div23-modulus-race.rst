Modulus input of cell 0 missed its settling window
==================================================

In the first cut the next cell was clocked by the rising edge of ``q``. The
benches/dev/mmd.sp run at tt counted N = 16, 30 and 31 right at 2.6 GHz, but its frequency
sweep already failed at 3.0 GHz, where cell 0 gave two output pulses two input periods apart
in every cycle. There ``mod1`` fell about 220 ps after the clock edge. The first stage of the
modulus flip-flop in cell 0 (``mod_x``) can only charge while ``clk`` is low, through two PMOS
in series, and it reached about 0.3 V by the next rising edge, so a partial level was
captured. A second inverter was added so that ``out`` is the inverse of ``q`` and the next
cell is clocked when ``q`` falls. ``mod_in`` of every cell then has two input periods to
settle instead of one, and the division ratio is unchanged. After the fix the same bench
counts N = 16 right up to 6.5 GHz at tt (7.0 GHz fails) and up to 4.5 GHz at ss_hot (5.0 GHz
fails).
