PFD model lost its up and dn pulses in Verilator (pfd_model)
============================================================

The model bench's cold start failed at tt and ff_cold (``python3 -m wicktail.model_bench``, closed model loop built with Verilator 5.046). The fitted PFD output delay (295 ps at tt, 410 ps at ss_hot, 212 ps at ff_cold) is longer than the reset delay that sets the width of the flop pulses (200, 237 and 166 ps). The model copied each flop to its output with a delayed nonblocking assignment, which Icarus treats as a transport delay and Verilator as an inertial one, so in Verilator every pulse shorter than the delay was dropped and the pumps never saw the phase error. A 200 ps pulse through a 300 ps delay came out in Icarus and was lost in Verilator. Every delayed copy in the models (the PFD reset, up, dn and late, the LO buffer outputs and the divider output) now schedules each edge in its own process, which both simulators treat alike. The same cold start with the earlier fits then locked at tt (N = 30 in band 10 after 63.0 µs) and at ff_cold (both N). The model bench at tt, run through signoff on the schematic, now gives a lock time of 65.1 µs for the worse N, and ``tests/test_models.py`` checks the 200 ps pulse through 300 ps in both simulators.
