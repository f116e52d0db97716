PFD model reported unknown inputs at every edge (pfd_model, Icarus)
===================================================================

The pfd model's input check printed an X error at every edge in the Icarus runs of ``tests/test_models.py``, although both inputs were known. Icarus 13 returns 1 from ``$isunknown({a, b})`` on a concatenation of known bits. The model now calls ``$isunknown`` once per signal, and the pfd tests pass with no error lines in Icarus and Verilator.
