Controller power near three times its budget (pll_control)
==========================================================

The first run of the stock flow on the controller (``signoff sim signoff/pll.toml flow``, routed with the flow's parasitics, typical Liberty at 1.2 V and 25 °C) gave 2.73 mW with clk and div_clk both at 80 MHz and an input activity of 0.1, against the plan's 1 mW. With every input held (activity 0) the same layout still draws 2.27 mW, of which 1.18 mW is the clock tree and 1.10 mW the clock pins of the 267 flip-flops. The power is therefore set by clocking every register on every reference cycle, and not by the logic's activity.

No fix has been made. Most registers hold their value in lock (the timer, the four counts, the trim divider and the register file), so gating their clock is the first candidate. The platform lists the kit's clock-gate cells (sg13g2_lgcp_1, sg13g2_slgcp_1) as cells not to use, so that route needs the flow's cell list changed as well. The loop's power limit of 36 mW is not at risk from this, since the loop bench measures 8.4 mW without the controller.
