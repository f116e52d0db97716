Disabled proportional pump leaks through its gate lines (pump_prop)
===================================================================

In the leaner pump_prop, every code bit reaches its PMOS source gate (pgk) through one NMOS pass device gated by the code bit. A PMOS pull-up on the same bit holds an unused gate at vdd. With en at 0, MPOFF pulls the gate line ibias to 1.16 V. For a selected bit the pass device cannot take pgk above about 1.04 V, however wide MPOFF is made (1 µm and 4 µm gave the same level), so the code-24 sources still carry some subthreshold current. pump.sp at tt gives 0.66 µA into vp with up held and en at 0, against 6 nA for the earlier pump with transmission gates. That moves vp by about 1.6 mV through R. The integral pump stays at 7 nA because its sources are 2 µm long.

We keep the single pass device because the leak is 0.07% of the code-24 current and exists only while the pump is off. If a lower figure is needed, a PMOS switch gated by the inverse of en in the xp bus would cut it, at three more transistors.

The selects were later made transmission gates in both pumps for their settling (see pump-gate-select), and ``pump.sp`` at tt then gives 0.013 µA with en at 0.
