VCO model left its table during the bandwidth trim at ss_hot (vco_model, benches/model/vco.sp)
==============================================================================================

At ss_hot the model bench's cold start stopped with vp at 0.833 V outside the fitted table of band 6 (N = 30) and band 2 (N = 31). The trim holds two pump units through R, which puts vp 0.270 V above and 0.258 V below vref at that corner, while the VCO deck measured vp only to vmid ± 0.21 V. The deck now also measures vp at vmid ± 0.3 V, so the table holds seven vp points, and the fit adds ``kvp_trim_chord_hz_per_v``, the chord between the two trim offsets that the controller's trim really measures. With the table widened, the same cold start then stopped at the pump model, which held vp at the compliance limit of the code current (0.325 V) while only the trim current flowed, although the trim bench measured vp 0.258 V below vref on the cell. The trim offsets are measured at the cell's output, so the pump model no longer clamps vp while a trim current flows. The model bench at ss_hot, run through signoff on the schematic, then locked in 65.8 µs and trimmed every band at both N, with a bandwidth of 2.21 to 2.49 MHz and a phase margin of at least 68.7°.
