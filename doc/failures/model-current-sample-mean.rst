Block currents averaged over time points (model bench)
======================================================

The model bench read each block's supply current as the mean of the samples in a window (``fit.window_mean``). ngspice places its time points densely at edges and sparsely between them, so that mean weights the switching current by the number of points and not by time. When the divider deck was moved from 50 to 25 time steps a clock cycle, its current moved by 2% at tt, which showed the error. On the 50-step records of commit efaf111 the mean over time points read 228.2 against 236.3 µA over time at ss_hot and 279.0 against 268.7 µA at ff_cold. The divider's current is now a mean over time (``fit.time_mean``), which moved it by 0.4% or less between 50 and 25 steps.

The other currents are still means over time points. On the records of ``signoff sim signoff/pll.toml model --corner C`` on commit 94236ed they read as follows.

.. csv-table::
   :header: "Current", "tt points / time", "ss_hot points / time", "ff_cold points / time"

   "PFD, aligned cycles", "116.0 / 72.3 µA", "93.0 / 67.9 µA", "169.9 / 78.5 µA"
   "LO buffer, last 2 ns of the delay section", "2.19 / 2.50 mA", "2.11 / 2.20 mA", "2.81 / 2.83 mA"

No row reads these currents. They set the power table of the datasheet, so its PFD and LO buffer figures carry the same error. The PFD's current and the LO buffer's current are read by functions that the loop bench shares, and they are not changed yet.
