* MMD LEVEL
.subckt mmd vdd vss clk p0 p1 p2 p3 out

* CELL CHAIN
* The output is the modulus pulse of cell 0, which is retimed by clk itself, so its edge
* carries the delay of one flip-flop and not the ripple of the chain.
x0 vdd vss clk  p0 mod1 out  clk1 div23
x1 vdd vss clk1 p1 mod2 mod1 clk2 div23
x2 vdd vss clk2 p2 mod3 mod2 clk3 div23
x3 vdd vss clk3 p3 vdd  mod3 clk4 div23
.ends mmd
