Integral pump switches on for unequal times at ss_hot (pfd, pump_int)
=====================================================================

The offset bench (``benches/offset.sp``) finds zero net charge on vi at −1.2 ps at tt and +7.1 ps at ff_cold with nominal devices, but at −36.4 ps at ss_hot, with the divider edge leading (the pump run of ``signoff sim signoff/pll.toml spur --corner ss_hot``). With mismatch, ``signoff sim signoff/pll.toml offset --corner ss_hot`` gives 27.9 to 51.5 ps over ten samples, against 1.7 to 8.9 ps at tt. The static_phase_error row is judged on its samples at tt, where it is met, so the row does not show this. The offset is worth about 0.21 µA of net upward current at the ss_hot unit of 14.6 µA, close to the 0.26 µA that holds the ss_hot loop at about −40 ps (loop-ss_hot-static-error).

It is not leakage. With the reference and divider held low, vi drifted by 0.65 µV a cycle at ss_hot, about 0.1 ps of skew, against 308 µV a cycle with both edges aligned. In a run of the same deck with a 5 ps step and the edges aligned, the drain currents of the output switches of pump_int carried 17.8 fC up and 13.5 fC down over one cycle at ss_hot, and 11.8 and 11.7 fC at tt. The PMOS output switch is gated by upb, three inverters after the flop, and the NMOS switch by dn, two inverters after it. Measured at 0.57 V, the low pulse of upb was 283 ps wide and the high pulse of dn 253 ps at ss_hot, against 218 and 213 ps at tt. The driver chains were sized so that upb falls and dn rises together at tt (pfd-driver-load), and that balance does not hold at the slow corner.

No fix has been made. The gate drives of the two output switches need on-times that track over corners, which driver chains of different length tuned at tt do not give. After a change to the PFD or to the pump switches, the pfd rows, the pump_trim rows, the lock run and the loop bench must be run again.

The PFD's first driver stages were later made four times larger for the linearity of the charge per cycle (``pfd-charge-gain.rst``). With them the nominal offset is +13.1 ps at ss_hot and +18.0 ps at tt (``signoff sim signoff/pll.toml offset --corner C --samples 0``), and the ten samples at tt give 1.3 to 24.5 ps.
