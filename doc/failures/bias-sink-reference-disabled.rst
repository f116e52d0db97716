vref sink reference drew current with the bias cell disabled (bias)
===================================================================

The first version of the load-following sink took its reference current through RO straight from vdd. The bias bench at tt (scratch netlist) gave supply_disabled_ua = 23.2 against 0.04 before, since nothing turned RO off. RO now hangs from vtop, which ME8 already switches with en, and the disabled supply is back to 0.04 µA. The extra 20 µA through ME8 lowers the ladder taps by 0.18% at tt.
