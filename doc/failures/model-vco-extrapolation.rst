VCO model ran past its band on extrapolation (vco_model)
========================================================

With N = 31 in band 10 (``tests/cases/models_loop.sv`` with +p=15, placeholder tt fit) the VCO model reached 2479.8 MHz with vi at 1.0 V and vp at 0.91 V, although band 10 ends at 2428.0 MHz at vhi. The frequency was extrapolated linearly past the fitted points, so a target out of the band's reach looked reachable. The table is now extended 20 mV past the fitted points and held flat beyond, which leaves 2454.9 MHz, with late set in 74 of 80 cycles and the window's high output set, as an unreachable target should show.
