LO buffer at 2.44 GHz from a 100 ohm tank stand-in, 0.45 V and 0.3 V per side
.param fin=2.44e9 amp=0.45 vin_dc=0.5
.csparam fin={fin}

* SUPPLY
vvdd vdd 0 {vdd}
vvss vss 0 0

* TANK STAND-IN
vsrcp srcp 0 dc {vin_dc} ac 1 sin({vin_dc} {amp} {fin} 0 0 0)
vsrcn srcn 0 dc {vin_dc} ac 1 180 sin({vin_dc} {amp} {fin} 0 0 180)
rsrcp srcp inp 100
rsrcn srcn inn 100

* BUFFER
xbuf vdd vss inp inn lo_p lo_n clk_div lo_buffer

* LOADS
clop lo_p vss 150f     $ mixer LO port
clon lo_n vss 150f

* FIRST DIVIDER CELL
* The cell has its own supply so that the printed current is the buffer's alone.
vvdd_div vdd_div 0 {vdd}
xdiv vdd_div vss clk_div vss vss div_mod div_out div23

.option method=trap
.control
set num_threads=1

* INPUT CAPACITANCE
* Differential drive at the self-biased operating point, where the Miller part of the gate load is largest.
ac lin 1 $&fin $&fin
let cinp = 1e15 * imag((v(srcp) - v(inp)) / 100 / v(inp)) / (2*pi*fin)
let cinn = 1e15 * imag((v(srcn) - v(inn)) / 100 / v(inn)) / (2*pi*fin)
echo "cin_inp_ff = $&cinp"
echo "cin_inn_ff = $&cinn"

* SWING, DUTY AND CURRENT
* The window is 24 whole cycles after 10 ns, resampled at 1 ps so that a mean gives the duty.
* The stop time is kept as a variable because a vector made here is lost once a transient plot is current.
let tstop = 10n + 24/fin
set tstop = "$&tstop"
foreach amplitude 45 30
  let amplitude_v = $amplitude / 100
  alterparam amp = $&amplitude_v
  reset
  tran 1p $tstop 10n 8p
  linearize v(vdd) v(lo_p) v(lo_n) v(clk_div) i(vvdd)
  let mid = mean(v(vdd)) / 2
  let swing_p = vecmax(v(lo_p)) - vecmin(v(lo_p))
  let swing_n = vecmax(v(lo_n)) - vecmin(v(lo_n))
  let swing_clk = vecmax(v(clk_div)) - vecmin(v(clk_div))
  let duty_p = 100 * mean(v(lo_p) gt mid)
  let duty_n = 100 * mean(v(lo_n) gt mid)
  let duty_clk = 100 * mean(v(clk_div) gt mid)
  let idd = -1000 * mean(i(vvdd))
  echo "lo_p_swing_a$amplitude = $&swing_p"
  echo "lo_n_swing_a$amplitude = $&swing_n"
  echo "lo_p_duty_a$amplitude = $&duty_p"
  echo "lo_n_duty_a$amplitude = $&duty_n"
  echo "clk_div_swing_a$amplitude = $&swing_clk"
  echo "clk_div_duty_a$amplitude = $&duty_clk"
  echo "idd_ma_a$amplitude = $&idd"
end
.endc
.end
