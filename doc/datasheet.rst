wicktail-lo datasheet
=====================

wicktail-lo is an integer-N charge-pump synthesizer in IHP SG13G2. It makes the 2.40 and 2.48 GHz local oscillator of a 2.4 GHz transceiver from an 80 MHz reference (N = 30 or 31), from a 1.2 V supply (±5%) over −40 to 125 °C. The oscillator is a complementary LC VCO with a 2f0 tail noise filter, tuned by a 4-bit switched-capacitor bank and by two varactor pairs, one for the proportional path (vp) and one for the integral path (vi). A SystemVerilog controller picks the band, trims the loop bandwidth and watches lock.

The user connects the reference, the supply and the controller's register bus, and takes the LO from lo_p and lo_n into the mixer (150 fF per side). After reset the controller starts the bias, the oscillator and both pumps with their codes at 0 and vi forced to vmid. It then searches four bands by counting the divided clock against the reference, counts the neighbouring band as well, and keeps the nearer one. Two trim counts with two pump units held up and then down measure the proportional path's gain, from which the controller sets the proportional pump code. The loop then closes, and lock is reported after 1024 reference cycles without a late flag from the PFD and with vi inside its window. A write of N (16 to 31) or of the restart bit runs the sequence again. The loop reaches 50 kHz of its target in 65 µs or less from reset (model, every corner).

The coils are not part of the drawn blocks. The kit has no inductor model, so the 3 nH tank coil and the 5.6 nH tail filter coil are pi models with Q of 11 and 10 in the VCO level (``spice/vco.spice``), and the user draws them with the figures given there.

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

Registers
---------

The register bus is synchronous to the reference clock.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Content
     - Reset
   * - 0
     - CONTROL
     - RW
     - bit 0 restart (reads 0), bit 1 forced band
     - 0
   * - 1
     - N
     - RW
     - bits 4:0; a write of 16 to 31 restarts, any other value is refused and sets STATUS bit 5
     - 30
   * - 2
     - BAND
     - RW
     - write: the forced band; read: the band in use
     - 0
   * - 3
     - IP_CODE
     - R
     - proportional pump code set by the trim
     - 0
   * - 4
     - II_CODE
     - RW
     - integral pump code, bits 3:0
     - 5
   * - 5
     - STATUS
     - R, write 1 to clear
     - locked, lost lock, search fail, trim fail, busy, N refused (bits 0 to 5)
     - 0
   * - 6
     - STATE
     - R
     - controller state (README, Controller)
     - 0
   * - 7
     - TRIM_DIFF
     - R
     - up count minus down count of the trim, 0 to 255
     - 0

{{ROWS}}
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
