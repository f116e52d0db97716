wicktail-lo datasheet
=====================

wicktail-lo is an integer-N charge-pump synthesizer in IHP SG13G2. It makes the 2.40 and 2.48 GHz local oscillator of a 2.4 GHz transceiver from an 80 MHz reference (N = 30 or 31), from a 1.2 V supply (±5%) over −40 to 125 °C. The oscillator is a complementary LC VCO with a 2f0 tail noise filter, tuned by a 4-bit switched-capacitor bank and by two varactor pairs, one for the proportional path (vp) and one for the integral path (vi). A SystemVerilog controller picks the band, trims the loop bandwidth and watches lock.

The user connects the reference, the supply and the controller's register bus, and takes the LO from lo_p and lo_n into the mixer (150 fF per side). After reset the controller starts the bias, searches the band for the N written to its N register, trims the proportional pump and closes the loop. The README gives the controller's registers and states.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V ±5%
   * - ref
     - in
     - 80 MHz reference
   * - lo_p, lo_n
     - out
     - LO, 2.40 or 2.48 GHz, 150 fF per side
   * - b0 to b3
     - in
     - band code from the controller, band 15 is the lowest
   * - p0 to p3
     - in
     - N − 16
   * - cp0 to cp5, ci0 to ci3
     - in
     - proportional and integral pump codes
   * - force0, force1, en, en_pump, pre, trim_up, trim_dn
     - in
     - controller outputs for start-up and trim
   * - late, vi_low, vi_high
     - out
     - PFD flag and vi window, to the controller

The drawn bank
--------------

vco_bank is the one drawn block. It holds the four binary bits (70 fF cap_cmim units, 8, 4, 2 and 1 of them on each side, with NMOS switches of 17.5 µm a unit and 31 kΩ rppd pull-ups), the vp and vi varactor pairs with their coupling capacitors and 5 kΩ gate resistors, and the 690 fF fixed capacitor. The coils stay outside it as pi models. The layout is drawn by ``layout/vco_bank.tcl`` in Magic from the kit's device generators and is symmetric about the tank's centre line. Every capacitor has its top plate on its tank node, and the fixed capacitor is two halves turned against each other.

.. image:: img/bank_layout.png
   :width: 180

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - Area (vco_bank.area_um2)
     - 12,772 µm²
     -
     -
     - ``signoff run signoff/vco_bank.toml``, lvs
   * - Wiring capacitance (vco_bank.wiring_fF)
     - 613 fF
     -
     -
     - same run, pex
   * - bank_q, every capacitor in, at 2.44 GHz (at least 40)
     - 53.7
     - 47.0
     - 54.2
     - same run, extracted
   * - DRC errors in the kit's deck, LVS
     - 0, match
     -
     -
     - same run
