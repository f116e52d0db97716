PMOS-input vref follower without tail headroom
===============================================

The first vref follower used a PMOS input pair with an NMOS mirror load. An operating-point run of the block at tt showed the tail node at 1.073 V, so the 30 µA tail source had only 0.13 V across it and delivered 30.5 µA against 34.8 µA from its mirror ratio. The input pair needs vmid plus its own Vsg, which leaves too little of a 1.2 V supply for the tail. The pair was changed to NMOS (tail node near 0.35 V) driving a PMOS common-source output, and the tail then carried its full current in the same run.
