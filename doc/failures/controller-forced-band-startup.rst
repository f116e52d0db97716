Forced band applied only after start-up (pll_control)
======================================================

The first run of the logic bench's vi_pinned_1mhz_off case (Verilator, models on the tt placeholder fit, with temporary stand-ins for the bias, divider, integral pump and window models, which were not written yet) measured 2564.6 MHz at the pinned vi during start-up, the frequency of band 0, where the forced band 10 gives about 2369 MHz. The reference was therefore moved to a target out of reach, and the case failed with late set on 729 of its last 800 cycles. The sequencer loaded the forced band only as it left start-up, so the VCO spent start-up in band 0, the reset value of the band register. The band is now driven throughout start-up, the forced band when that option is set and band 8, where the search begins, otherwise, so that it has settled with vref before the first count. With all eight models, ``tb/run_logic.sh`` then measures 2368.9 MHz at the pin, and the case holds the VCO within 50 kHz of N·fref with late clear, never reports lock, and reports lost lock 69 cycles after vi is railed from lock (failures = 0 of 14 cases).
