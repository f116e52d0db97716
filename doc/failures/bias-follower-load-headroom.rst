vref follower input device in triode at ss_hot
==============================================

The bench at ss_hot (bias, ss_hot) with one 16u/4u PMOS load on each side gave vref 19 mV above vmid and 78 nV/√Hz at 100 kHz. The load needed 0.72 V of Vsg at the slow corner and 1.14 V, which left the diode-side input device with 0.09 V from drain to source. Each load was doubled to two 16u/4u units. The bench at ss_hot, after this change and the 2 MΩ filter resistor, gave vref 4 mV above vmid, 21.3 nV/√Hz at 100 kHz and 22.6 Ω at 200 µA sunk, and the tt figures stayed within their limits.
