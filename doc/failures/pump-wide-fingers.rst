Mirror ratios broken by wide single fingers (pump_int, pump_prop)
=================================================================

A scratch DC sweep of pump_int at tt, with 27.4 µm two-finger units against a 45.2 µm one-finger diode, gave 335 µA at code 8 instead of 100 µA. An operating-point check at tt then showed that the kit's lv PMOS does not scale with width beyond about 10 µm a finger: at one gate voltage a 45.2 µm device carried 20 µA with one finger and 75.6 µA with four, and a single 40 µm finger carried less than a single 20 µm one. Every mirror device in both pumps is now made of equal fingers (2 µm PMOS and 0.4 µm NMOS in pump_prop, 4 µm and 0.6 µm in pump_int), and the ratios are finger counts (12 against 25 for 20 µA to 41.7 µA, 8 against 5 for 20 µA to 12.5 µA). pump.sp at tt then gives 1001.9 µA up at code 24 and 99.9 µA up at code 8 at vmid, after a trim of the diode finger width.
