VCO tank oscillated near 4.7 GHz (vco_bank)
============================================

The first single-point run of the VCO at tt (band 0, vp = vi = vmid, the nominal point of what became ``benches/dev/vco_tune.sp``) oscillated at 4.71 GHz instead of about 2.6 GHz. The 1.4 pF tank total had been treated as the capacitance of each side to ground, so the pairs, the off bank and the varactors added up to only 0.38 pF across the 3 nH coil. The varactor pairs were resized against the differential figure and a fixed 0.79 pF cap_cmim (CF) was placed across outp and outn in vco_bank. After the fix, ``vco_tune`` at tt gives 2.603 GHz in band 0 and 2.296 GHz in band 15.
