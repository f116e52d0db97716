MMD divide ratio, output edge, supply current and highest clock at the corner
.include spice/mmd.spice

.param fin=2.6e9 b0=0 b1=0 b2=0 b3=0
.param tedge={min(50p, 0.2/fin)}
.csparam vsupply={vdd}

* SUPPLIES
* Both rails ramp from zero to give the dynamic nodes a defined start, since a DC point with
* the clock held has no unique solution in a TSPC loop.
vsup vdd 0 pwl(0 0 1n {vdd})
vmmd vdd_mmd 0 pwl(0 0 1n {vdd})

* CLOCK THROUGH A KIT DRIVER
vsrc src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
rsrc src clk_in 50
xdrv clk clk_in vdd 0 sg13g2_inv_4

* MODULUS CODE
vp0 p0 0 {vdd*b0}
vp1 p1 0 {vdd*b1}
vp2 p2 0 {vdd*b2}
vp3 p3 0 {vdd*b3}

* DIVIDER WITH PFD INPUT LOAD
xmmd vdd_mmd 0 clk p0 p1 p2 p3 out mmd
xload1 load1 out vdd 0 sg13g2_inv_1
xload2 load2 out vdd 0 sg13g2_inv_1

.option method=trap
.save v(clk) v(out) i(vmmd)

.control
set num_threads=1
let vhalf = vsupply/2
let vlow = vsupply/10
let vhigh = vsupply*9/10

* RATIO AT THE CHANNELS AND CALIBRATION
* Every measured value is cleared first because a failed meas keeps its old value. Times
* worked out before a run are passed on as variables, since a vector stays in the old plot.
let fin = 2.6e9
foreach ratio 16 30 31
  let code = $ratio - 16
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alterparam fin=$&fin
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  reset
  let tmax = 1/(50*fin)
  let tsettle = 1n + 2.5*$ratio/fin
  let tstop = tsettle + 5.2*$ratio/fin
  set step = $&tmax
  set settle = $&tsettle
  set stop = $&tstop
  tran $step $stop 0 $step

  let periods = vector(4)*0
  foreach edge 1 2 3 4
    let period = 0
    meas tran period trig v(out) val=$&vhalf rise=$edge td=$settle targ v(out) val=$&vhalf rise=$edge+1 td=$settle > /dev/null
    let periods[$edge - 1] = period*fin
  end
  let ratio_mean = mean(periods)
  let ratio_spread = vecmax(periods) - vecmin(periods)
  echo "n$ratio = $&ratio_mean"
  echo "n{$ratio}_spread = $&ratio_spread"

  if $ratio = 30
    let tout = 0
    let tclk = 0
    let iavg = 0
    let tlow = 0
    let thigh = 0
    let tfall = 0
    meas tran tout when v(out)=$&vhalf rise=1 td=$settle > /dev/null
    let tfrom = tout - 1/fin
    meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tfrom > /dev/null
    meas tran tlow when v(out)=$&vlow rise=1 from=$&tfrom > /dev/null
    meas tran thigh when v(out)=$&vhigh rise=1 from=$&tfrom > /dev/null
    meas tran tfall when v(out)=$&vhalf fall=1 from=$&tout > /dev/null
    let rise = thigh - tlow
    let width = tfall - tout
    let delay = tout - tclk
    let tend = tout + 4*$ratio/fin
    meas tran iavg avg i(vmmd) from=$&tout to=$&tend > /dev/null
    let idd = -iavg
    echo "t_rise = $&rise"
    echo "pulse_width = $&width"
    echo "clk_to_out = $&delay"
    echo "idd = $&idd"
  end
end

* HIGHEST CLOCK AT N = 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
set fmax16 = 0
foreach freq 3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 6.5e9 7.0e9 7.5e9 8.0e9
  alterparam fin=$freq
  reset
  let tmax = 1/(50*$freq)
  let tsettle = 1n + 2.5*16/$freq
  let tstop = tsettle + 5.2*16/$freq
  set step = $&tmax
  set settle = $&tsettle
  set stop = $&tstop
  tran $step $stop 0 $step
  let periods = vector(4)*0
  foreach edge 1 2 3 4
    let period = 0
    meas tran period trig v(out) val=$&vhalf rise=$edge td=$settle targ v(out) val=$&vhalf rise=$edge+1 td=$settle > /dev/null
    let periods[$edge - 1] = period*$freq
  end
  if vecmax(abs(periods - 16)) > 0.01
    break
  end
  set fmax16 = $freq
end
echo "fmax16 = $fmax16"
.endc
.end
