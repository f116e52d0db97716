vref follower sinks less than 200 µA at ss and −40 °C and with wcs resistors (bias)
===================================================================================

The crossing runs of the bias bench (``signoff sim crossings/pll.toml bias``, schematic) gave an output resistance of 4826 Ω at ss_cold_low and 758 Ω at tt_wcs with 200 µA sunk into vref, against the 25 Ω that the architecture sets for the follower at ±200 µA. Sourcing 200 µA stayed at 8.8 and 10.2 Ω, and two trim units (83.4 µA) sunk moved vref by only 1.16 and 1.19 mV. The follower pulls vref up with its PMOS output device (MO1) against a fixed sink of 46 bias units (MO2, MO3), which gives 234 µA at tt. The unit is the beta multiplier's branch current, 5.08 µA at tt but 3.32 µA at ss_cold_low and 4.50 µA at tt_wcs, because it falls with the thermal voltage and with a wcs resistor. The sink is then 153 and 207 µA. A DC sweep of the sunk current in a copy of the same deck passed 25 Ω at 144 µA at ss_cold_low and at 190 µA at tt_wcs.

The trim units of pump_prop are mirrored from the same bias units (ibias_p is 12.9 µA at ss_cold_low against 19.9 µA at tt), so two units come to about 54 µA there and the follower still holds the trim current with more than twice that in hand. The fixed 200 µA of the bench is missed all the same. No fix has been made. About 70 sink units would hold 200 µA at ss_cold_low, but the 24 more units add about 120 µA at tt and take the cell's 412 µA past its 0.5 mA budget. A class-AB output, whose sink follows the load, would keep the budget.

The fixed sink is now a sink that follows the load. MO4 copies MO1's current at 1:14, MO5 and MO6 subtract that copy from a current set by RO from vtop into MO7, and MO2 (23 units of MO7) sinks what MO1 no longer carries. The same bench gives 6.3 Ω at ss_cold_low and 7.4 Ω at tt_wcs sinking 200 µA (13.9 Ω at ss_hot, the worst of the seven corners), and the cell draws 430 µA at tt.
