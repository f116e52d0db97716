Model cold start stopped on a bad bank (vco_model, tb/cold_start.sv)
=====================================================================

With ``tests/faults/bank_msb_oversized.patch`` applied in a copy, the model bench at tt fitted bands 7 and 8 with a gap of 19 MHz between them (band_overlap −18.9 MHz), but it exited 1 before that row could count as a catch. The cold start at N = 30 ended its search in band 7 with search_fail set, the integrator then drove vi to 0.265 V, and the VCO model reported vi outside the fitted table as an error after 1 µs, which stops a Verilator run. Had it gone on, the integrating pump model would have reported vi at its compliance limit in the same way, and the harness itself ended with ``$fatal`` when no lock came. So a bad bank, which the controller reports as a failed search, showed up as a simulation failure. ``tests/faults/bank_bits_swapped.patch`` stopped the same way at tt, with the cold start at N = 31 failing its search in band 6 and vi at 0.959 V.

We changed three things:

- The VCO model holds its curves past the 20 mV margin as before, and now prints a note for an excursion longer than 1 µs instead of an error.
- The cold start harness ends the lock watch at the close when the search failed, since the controller never reports lock after a failed search, and ends it when vi has been within 10 mV of the integrating pump's compliance limit for 0.8 µs, before that model's own 1 µs report. It prints locked, settled, railed, watch_us and vi_v, and exits 0 whenever the sequencer closed the loop.
- The model bench prints ``lock_time_us = -1.000`` when either cold start found no lock, so the row's maximum refuses it as negative, and a note names the band, search_fail and vi of each cold start. A harness that exits non-zero still fails the bench. The forced-band trims are read as before, since every forced band that cannot reach the target sets search_fail by design. A trim that fails is taken at its clamped Ip code, with a note.

We ran the model bench at tt once in a copy with each patch applied, and then the cold start, trims and noise budget again on its fit with the changed harness and bench (model, fitted to the schematic with the bank extracted). The rows give:

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - bank_msb_oversized
     - bank_bits_swapped
   * - band_low (f_min_ghz)
     - 2.18952
     - 2.23699
   * - band_high (f_max_ghz)
     - 2.62202
     - 2.62759
   * - band_overlap (overlap_min_mhz)
     - −18.868, fails
     - −6.199, fails
   * - lock_time (lock_time_us)
     - −1.000, fails (N = 30: search_fail in band 7)
     - −1.000, fails (N = 31: search_fail in band 6)
   * - bandwidth_low, bandwidth_high (bw_min_mhz, bw_max_mhz)
     - 1.8535, 2.0086
     - 1.8022, 2.0049
   * - phase_margin (pm_min_deg)
     - 67.99
     - 67.97
   * - jitter (jitter_ps)
     - 0.3921
     - 0.3816
   * - filter_benefit (filter_gain_db)
     - 4.962
     - 5.398
   * - vco_phase_noise (vco_pn_1mhz_dbc)
     - −113.28
     - −114.69

Both runs exit 0, as does the whole model bench at tt run again with the change on the first patch, which gives the same figures. The other cold start locks in each case (band 4 with vi 0.565 V at N = 31 for the first patch, band 8 with vi 0.620 V at N = 30 for the second). Band 7 of the first patch reaches 2400 MHz at vi = 0.444 V, but it runs 18.7 MHz above the target at vmid, and the mean of the two trim counts misses by more than the controller's tolerance of about 20 MHz, so the search is reported as failed. The noise budgets run at the nominal Ip code, since a cold start found no lock. With the fit of the CI run of commit 2ca7729 at tt the same harness locks at both N (65.081 µs, band 8 with vi 0.620 V at N = 30), with the bandwidth and margin of that run (1.8022 to 2.0049 MHz, 67.97°).
