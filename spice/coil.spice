* COIL PI MODEL
* Series L with the loss that gives quality factor q at f0, and the oxide capacitance of each
* end to substrate through the substrate resistance. The kit has no inductor model.
.subckt coil_pi a b sub l=3n q=11 f0=2.44e9 cox=30f rsub=300
lcoil a mid {l}
rcoil mid b {6.2832*f0*l/q}
cA a subA {cox}
rA subA sub {rsub}
cB b subB {cox}
rB subB sub {rsub}
.ends coil_pi
