MMD delay and supply current at N = 30, clocked through a kit driver and loaded by the PFD
.include spice/mmd.spice
.param fclk=2.4e9 ratio=30 periods=3 steps=50
.param tedge={0.2/fclk}
.csparam tstop_value={1n + periods*ratio/fclk}
.csparam tmax_value={1/(steps*fclk)}

* SUPPLIES
* The rails ramp from zero to give the dynamic nodes a defined start, since a DC point with the
* clock held has no unique solution in a TSPC loop.
vbench vdd_bench 0 pwl(0 0 1n {vdd})
vmmd vdd_mmd 0 pwl(0 0 1n {vdd})
vpfd vdd_pfd 0 pwl(0 0 1n {vdd})

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_src clk_in 50
xdrv clk clk_in vdd_bench 0 sg13g2_inv_4

* MODULUS
vp0 p0_in 0 {vdd*(1 - ((ratio-16)%2))}
vp1 p1_in 0 {vdd*(1 - (floor((ratio-16)/2)%2))}
vp2 p2_in 0 {vdd*(1 - (floor((ratio-16)/4)%2))}
vp3 p3_in 0 {vdd*(1 - (floor((ratio-16)/8)%2))}
xinv_p0 p0 p0_in vdd_bench 0 sg13g2_inv_1
xinv_p1 p1 p1_in vdd_bench 0 sg13g2_inv_1
xinv_p2 p2 p2_in vdd_bench 0 sg13g2_inv_1
xinv_p3 p3 p3_in vdd_bench 0 sg13g2_inv_1

* DIVIDER AND ITS LOAD
* The PFD's reference input stays low, so only its divider input switches.
xmmd vdd_mmd 0 clk p0 p1 p2 p3 out mmd
xpfd vdd_pfd 0 0 out up upb dn dnb late pfd
.option method=trap klu
.save v(clk) v(out) i(vmmd)

.control
set wr_singlescale
set wr_vecnames
tran $&tmax_value $&tstop_value 0 $&tmax_value
let immd = -i(vmmd)
wrdata mmd.dat v(clk) v(out) immd
.endc
.end
