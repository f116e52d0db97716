Model range checks fired during normal acquisition (vco_model, pump_prop_model)
===============================================================================

The first closed run of the models (``tests/cases/models_loop.sv``, band 10, N = 30, pump codes 24 and 5, placeholder tt fit) reported vp at 1.000 V, outside the fitted VCO table and at the pump's compliance, 15 ns after the pumps came on. The first PFD pulses of an acquisition drive vp to the compliance limit for a short time, which is normal operation and not misuse. The table and compliance checks now fire only when the excursion lasts more than 1 µs, and once per excursion. The same run then locks with no error, at a mean of 2400000000.8 Hz.
