# wicktail-lo

wicktail-lo is an integer-N charge-pump synthesizer IP in IHP SG13G2. It makes the 2.40 and 2.48 GHz local oscillator of a 2.4 GHz transceiver from an 80 MHz reference (N = 30 or 31), from 1.2 V ±5% over −40 to 125 °C. Its oscillator is a complementary LC VCO with a 2f0 tail noise filter, after Gil et al., "A −119.2 dBc/Hz at 1 MHz, 1.5 mW, Fully Integrated, 2.5-GHz, CMOS VCO Using Helical Inductors" (Section II), carried into this kit at 1.2 V. The loop is a type-II dual-path design: a proportional pump drives one varactor pair through R ∥ Cp, and an integral pump charges Ci, which drives a second pair.

This is the first cut. Every analog block is a transistor-level schematic that works at the typical corner, and the whole loop runs on transistors at tt, where it pulls the phase error in but has not yet stayed inside ±30 ps within its run (`doc/failures/lock-settling-tail.rst`). The controller, the real-number models, the noise budget, the bank layout and the corner runs are not built yet. Every unmet row and unbuilt part stands in `signoff/pending`.

## Block diagram

```
 ref 80 MHz ──► pfd ──up/dn──► pump_prop ──► R ∥ Cp ──vp──┐
                 ▲      └────► pump_int ───► Ci ──────vi───┤
                 │                                          ▼
              div ◄── mmd (4 × div23) ◄── lo_buffer ◄── vco (vco_core, vco_bank,
                                              │              tank coil, Lx tail filter)
                                              └──► lo_p / lo_n (mixer, 150 fF per side)
 bias (beta multiplier): VCO tail, pump references, pair and varactor gate bias, vlo/vmid/vhi, vref
```

| Cell | Kind | Ports |
|---|---|---|
| vco_core | xschem | vdd vss outp outn tail_top tail_bot vbias_tail vbp |
| vco_bank | xschem | outp outn b0 b1 b2 b3 vp vi vgate vss |
| lo_buffer | xschem | vdd vss inp inn lo_p lo_n clk_div |
| div23 | xschem | vdd vss clk p mod_in mod_out out |
| pfd | xschem | vdd vss ref div up upb dn dnb late |
| pump_prop | xschem | vdd vss up upb dn dnb c0–c5 trim_up trim_dn en vref vp ibias |
| pump_int | xschem | vdd vss up upb dn dnb c0–c3 f0 f1 en vlo vmid vhi vi ibias |
| bias | xschem | vdd vss en pre vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref |
| vco | SPICE (`spice/vco.spice`) | vco_core, vco_bank, 3 nH tank coil and 5.6 nH tail filter coil as pi models |
| mmd | SPICE (`spice/mmd.spice`) | four div23, N = 16 + P |
| pll | SPICE (`spice/pll.spice`) | the whole synthesizer |

The tank sets its own common mode. The NMOS pair's gates are biased through rppd from the common mode sensed on outp and outn, so that pair is diode-connected for common mode only and the drains settle at its Vgs for its share of the tail current. Both pairs are cross-coupled through cap_cmim, so the stack needs only saturation voltages at 1.14 V. Band code 15 is the lowest band, because a bit at 1 switches its capacitor in.

## Results

All figures are from the schematics at tt (1.2 V, 27 °C), with estimated wire loads. Each names the run that made it: `lock` is `benches/lock.sp` through `signoff run` or `make lock`, `loop_settle` is the behavioural deck, and the others are development benches (`scripts/run_bench benches/dev/NAME.sp tt`). No figure comes from an extracted layout yet.

### Whole loop

| Figure | Value | Plan or limit | Run | Source |
|---|---|---|---|---|
| Settling of a 0.5 ns reference step to ±30 ps | not settled in 1.3 µs, +56 ps at the end | ≤ 1500 ns (lock_typical) | lock, CI run of commit 2036515 | schematic |
| Largest phase error over the last 40 reference cycles | 126 ps | ≤ 30 ps (lock_typical_hold) | lock, CI run of commit 2036515 | schematic |
| Supply power of the loop over the last 40 reference cycles | 8.74 mW | ≤ 36 mW, 13.7 mW budget | lock, CI run of commit 2036515 | schematic |
| Settling with the plan's gains, behavioural blocks | 625 ns | under 1 µs (plan's linear estimate) | loop_settle | model |
| Settling, transistor bias, PFD and pumps with a behavioural VCO and divider | 175 ns, 20.9 ps over the last 40 cycles | | loop_mixed | schematic and model |
| CPU time of the lock bench, 1.3 µs | 1972 s (33 min) | 40 min budget | lock, CI run of commit 2036515 | |

### Oscillator and tuning

| Figure | Value | Plan | Run |
|---|---|---|---|
| Band 0 / band 15 at vp = vi = vmid | 2.603 / 2.297 GHz | 2.29 to 2.60 GHz | vco_tune |
| Mean band step | 20.4 MHz | about 20 MHz | vco_tune |
| Kvp at vmid (band 7, 2.450 GHz) | 141 MHz/V | 150 MHz/V | vco_tune |
| Kvi at vmid (band 7) | 127 MHz/V | 75 MHz/V | vco_tune |
| Band range on vi, 0.3 to 0.9 V (least, band 15) | 51.2 MHz | ≥ 40 MHz | vco_tune |
| Least overlap of adjacent bands | 33.5 MHz | ≥ 10 MHz | vco_tune |
| Tail current, tail Vsd | 1.39 mA, 0.26 V | 1.5 to 3 mA, ≥ 0.2 V | vco_tune |
| Differential peak swing, band 0 | 0.89 V | near 0.9 V | vco_tune |
| Start-up from a 2 fC kick, with the real bias and buffer | 8.0 ns | | vco_start |
| Tank common mode while oscillating, ten mismatch samples | 0.459 to 0.468 V | | vco_start |

Kvi is 1.7 times the plan's, because the vi pair was sized for a 40 MHz band range in the lowest band, where the C-V curve is not linear enough to give that range from 75 MHz/V. The integral pump therefore runs at code 5 (62.5 µA) instead of 8, which keeps Kvi·Ii at the plan's product. The tail runs at 1.39 mA, below the plan's 2 mA, because with the pairs coupled through capacitors the swing follows the tail current until the tail runs out of headroom (`doc/failures/vco-tail-current.rst`).

### Other blocks

| Block | Figure | Value | Plan | Run |
|---|---|---|---|---|
| lo_buffer | LO swing per side, duty, into 150 fF | 1.26 V, 49.8% | ≥ 1.0 V, 50 ± 3% | lo_buffer |
| lo_buffer | Input capacitance per tank side | 20.4 fF | ≤ 50 fF | lo_buffer |
| lo_buffer | Supply current | 2.37 mA | 3.5 mA | lo_buffer |
| mmd | Division at 2.6 GHz, N = 16, 30, 31 | 16, 30, 31 | | mmd |
| mmd | Highest clock that N = 16 counts | 6.5 GHz | ≥ 3.0 GHz at ss_hot | mmd |
| pfd | Reset delay | 197 ps | 150 to 300 ps | pfd |
| pfd | late for div 3 ns ahead / behind, 0.5 ns ahead / behind, aligned | 1, 1, 0, 0, 0 | | pfd |
| pump_prop | Up / down current at code 24, vp = vmid | 998.6 / 997.4 µA | 1 mA, ±5% | pump |
| pump_prop | Trim offsets of vp | +207.6 / −205.7 mV | ±0.21 V | pump |
| pump_int | Up / down current at code 8, vi = vmid | 99.5 / 99.5 µA | 100 µA | pump |
| pfd and pumps | Static phase error, no mismatch | +0.7 ps | ≤ 30 ps with mismatch | pump_offset |
| bias | vref move under two trim units (83.4 µA) | 1.08 mV | < 2.1 mV | bias |
| bias | vref noise at 100 kHz | 17.6 nV/√Hz | ≤ 20 nV/√Hz | bias |
| bias | Supply current | 412 µA | ≤ 0.5 mA | bias |

The swap from behavioural to transistor blocks was made in two steps rather than one block at a time: bias, PFD and pumps first (`benches/dev/loop_mixed.sp`, with the VCO and divider behavioural at Kvp = 138 MHz/V and Kvi = 125 MHz/V), then the oscillator, buffer and divider (`benches/lock.sp`). Each design failure met on the way has a note in `doc/failures/`, and `doc/design_review.rst` holds the review table. `doc/img/lock_transient.png` shows the phase error per reference cycle and vp and vi of the lock run; `scripts/plot_lock.py` makes it.

### The lock bench

`benches/lock.sp` runs the whole loop on transistors at tt for 1.3 µs with trap and 8 ps steps (50 points a VCO cycle). It starts from preset codes on kit tie cells: N = 30, band 10, pump codes 26 and 5 (what the trim gives for the measured gains), and vi preset to 0.642 V, where a 40 ns run with the pumps off put band 10 at 2.400 GHz. The CI run in the table used this deck. The reference enters through 50 Ω with 100 ps edges into a kit buffer. The divider leaves its power-up state with two early edges, so two short passes first find them and the first regular edge, a single reference pulse clears the early edges from the PFD, and the 80 MHz train then starts 0.5 ns after the first regular divider edge. `wicktail/lock.py` reads the phase error at the PFD inputs for every reference cycle. settle_ns is the time from the first reference edge after which the error stays within ±30 ps, and hold_error_ps is the largest error over the last 40 reference cycles.

The plan allows 2 µs, but a 2 µs run of the same cells took 3024 s (50 min) of CPU (with the earlier start sequence, which raised the pump enable after the first reference edge), past the 45 minutes at which the run is to be shortened. The run was therefore cut to 1.3 µs, which would hold a settling of up to about 780 ns and its 40 hold cycles (1972 s of CPU). The behavioural and mixed runs settle in 625 and 175 ns.

## Running it

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`. Both install the Python packages they need and build the netlists from the schematics first.

```
make lock     # the main job: the whole loop on transistors at tt (about 35 minutes)
make test     # unit tests, then signoff run signoff/pll.toml whole, then the pending list
```

`make dev` runs the development benches of every cell at tt, and `scripts/run_bench benches/dev/NAME.sp CORNER` runs one at tt, ss_hot or ff_cold. `make plots` redraws `doc/img/lock_transient.png` from the last lock run.

The project needs `signoff`, the sign-off command that CI runs (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints. The project also needs ngspice, xschem and the IHP SG13G2 kit, and Python 3 with numpy, pytest and matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written levels above them and the coil model |
| `benches/` | sign-off benches (`lock.sp`) and the behavioural settling deck (`loop_settle.sp`) |
| `benches/dev/` | development benches, one per cell, and the mixed loop deck |
| `wicktail/` | measurements in Python (`lock.py` reads a loop run) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failure notes and plots |
| `tests/` | unit tests, with their input files in `tests/cases/` |
