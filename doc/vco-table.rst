VCO tuning table
================

The model's oscillator is a table of frequency against vi (at vp = vref) and against vp (at vi = vmid), seven points each, in each of the sixteen bands. The tank runs at

   f = 1 / (2π·√(L·(C0 + Cband + Cp(vp) + Ci(vi))))

so 1/f² is a band's constant plus the two varactor curves. We measure the curves in full in bands 0 and 15 only, and the two ends of the vi range (vlo and vhi, vp = vref) in every band. ``wicktail/vco_table.py`` then fits each of the other fourteen bands as

   1/f² = A + s·(Ci(vi) + Cp(vp))

where A is the band's constant and s the scale of its varactor share. Both follow from the band's two measured points. The curves of a band are taken between those of bands 0 and 15, interpolated linearly in 1/f² at the middle of the vi range and normalised to a unit step from vlo to vhi. The fit reproduces the two measured points of each band exactly, so band_low, band_high and band_overlap still come from measured frequencies at the vi ends of every band. Bands 0 and 15 keep their own measured rows. The fit file keeps its keys and shapes, and the gains, the trim chord, swing, current, start-up and the LO buffer's delay are read as before.

A single curve band is not enough. Curves carried from band 0 or band 7 alone to the other bands of the full staircase at tt moved Kvp by up to 9% and the table by up to 1.7 MHz, because the varactor share of 1/f² changes with the band by more than one scale factor covers. With the curves of both end bands interpolated, the full staircase's own points reproduce its table to within 0.9 MHz at every corner.

Short staircase
---------------

The model bench runs one staircase (``TABLE_RUNS`` in ``wicktail/model_bench.py``, steps from ``fit.table_steps``). Bands 0 to 7 come first and bands 8 to 15 follow, so the top bank bit changes once and turns on there. Within each half the band code follows a Gray code, so one lower bit changes at each band step. Each half is climbed at vlo, vi turns to vhi once, and the half is walked back, with the whole band (0 or 15) at its end of the walk. A bank switch that turns off leaves its capacitor nodes to settle through its 31 kΩ bias resistor, which takes tens of ns on the top bit. In a first short run, which climbed all sixteen bands at vlo and came back at vhi, the top bit turned off halfway and the next seven bands read up to 1.4 MHz low.

.. csv-table::
   :header: "Plateau", "Length", "Read over"

   "first, with the start-up", "40 ns", "three 2 ns windows, tail extrapolated"
   "after a band change (vi and vp held)", "7 ns", "three 1.75 ns windows"
   "after a step of 0.15 V or less", "7 ns", "three 1.75 ns windows"
   "after a larger step", "12 ns", "three 2 ns windows"

Time steps stay trap at 8 ps. The divider's delay section (40 ns, band 0 at its middle point) and the taps at the operating point are unchanged. The run holds 54 plateaus over 436 ns against 2 × 13 × 8 plateaus over about 1.9 µs in the two runs of the full staircase.

The loop bench fits only the band in which the loop locks. Four bands at vmid (0, 5, 10 and 15) pick it, as before, and that band is then measured at all thirteen points on the short plateaus above, so it keeps its own curves. The equation gives nothing here, since the curves must be measured once whichever band they come from, and curves carried from another band were too far off (above). The scan no longer runs a delay section, since the band's own run carries it.

The full staircase stays as ``make staircase``, which runs ``python3 -m wicktail.model_bench --corner C --run build/staircase/C --staircase full --fit-only --jobs 1`` at tt, ss_hot and ff_cold. ``python3 -m wicktail.vco_table FULL/fit.json SHORT/fit.json`` prints the comparison below for a model bench's fit or a loop bench's fit of one band.

Comparison with the full staircase
----------------------------------

RESULTS
