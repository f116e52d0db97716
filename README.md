# wicktail-lo

wicktail-lo is an integer-N charge-pump synthesizer IP in IHP SG13G2. It makes the 2.40 and 2.48 GHz local oscillator of a 2.4 GHz transceiver from an 80 MHz reference (N = 30 or 31), from 1.2 V ±5% over −40 to 125 °C. Its oscillator is a complementary LC VCO with a 2f0 tail noise filter, after Gil et al., "A −119.2 dBc/Hz at 1 MHz, 1.5 mW, Fully Integrated, 2.5-GHz, CMOS VCO Using Helical Inductors" (Section II), carried into this kit at 1.2 V. The loop is a type-II dual-path design: a proportional pump drives one varactor pair through R ∥ Cp, and an integral pump charges Ci, which drives a second pair.

Every analog block is a transistor-level schematic, and the SystemVerilog controller picks the band, trims the loop bandwidth and watches lock. Each analog block has a real-number model fitted at every corner to block simulations that the model bench makes. The whole loop runs on transistors at tt and settles a 0.5 ns phase step in 318 ns. At every corner the loop bench settles the same step with a fitted oscillator and runs ten reference cycles all on transistors. The bank layout, the spur and offset benches, the controller's physical flow and the crossings are not built yet. Every unmet row and unbuilt part stands in `signoff/pending`.

## Block diagram

```
 ref 80 MHz ──► pfd ──up/dn──► pump_prop ──► R ∥ Cp ──vp──┐
                 ▲      └────► pump_int ───► Ci ──────vi───┤──► vi_window ──► vi_low / vi_high
                 │                                          ▼
              div ◄── mmd (4 × div23) ◄── lo_buffer ◄── vco (vco_core, vco_bank,
                 │                            │              tank coil, Lx tail filter)
                 ▼                            └──► lo_p / lo_n (mixer, 150 fF per side)
       pll_control (80 MHz): start-up, band search, bandwidth trim, lock watch, registers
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
| vi_window | xschem | vdd vss en vi vlo vhi low high |
| vco | SPICE (`spice/vco.spice`) | vco_core, vco_bank, 3 nH tank coil and 5.6 nH tail filter coil as pi models |
| mmd | SPICE (`spice/mmd.spice`) | four div23, N = 16 + P |
| pll | SPICE (`spice/pll.spice`) | the whole analog synthesizer (the controller is outside it) |
| pll_control | SystemVerilog (`rtl/`) | the controller, below |

The tank sets its own common mode. The NMOS pair's gates are biased through rppd from the common mode sensed on outp and outn, so that pair is diode-connected for common mode only and the drains settle at its Vgs for its share of the tail current. Both pairs are cross-coupled through cap_cmim, so the stack needs only saturation voltages at 1.14 V. Band code 15 is the lowest band, because a bit at 1 switches its capacitor in.

## Results

No figure comes from an extracted layout yet. Each names its run and says whether it comes from the model, the schematic, or both (the loop bench's settling run has the transistor PFD, pumps and bias with a fitted oscillator and divider). `signoff sim` runs are runs of one bench at one corner through `signoff sim signoff/pll.toml BENCH --corner C`, which is what CI runs at every corner. Development benches run through `scripts/run_bench benches/dev/NAME.sp CORNER`.

### Specification rows by corner

| Row | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| band_low, lowest frequency of the sixteen bands | ≤ 2.38 GHz | 2.2806 | 2.2022 | 2.3661 | model bench ¹ | schematic |
| band_high, highest frequency | ≥ 2.50 GHz | 2.6554 | 2.5707 | 2.7460 | model bench ¹ | schematic |
| band_overlap, least overlap of adjacent bands | ≥ 10 MHz | 32.3 | 25.0 | 39.0 | model bench ¹ | schematic |
| bandwidth_low / bandwidth_high after trim, every band, N = 30 and 31 | 1.5 to 2.5 MHz | 1.94 to 2.16 | 2.14 to 2.41 | 1.97 to 2.16 | model bench ² | model |
| phase_margin, least | ≥ 55° | 69.9 | 68.7 | 69.7 | model bench ² | model |
| lock_time, reset to within 50 kHz, worse of N = 30 and 31 | ≤ 80 µs | 65.1 | 65.8 | 64.9 | model bench ² | model |
| jitter, 10 kHz to 40 MHz, worse of N = 30 and 31 | ≤ 1.5 ps (stretch 1.2) | 0.82 | 0.51 | 0.87 | model bench ² | model, estimate from simulated noise |
| filter_benefit, phase noise at 1 MHz with the tail filter against without, N = 30 | ≥ 3 dB (stretch) | 8.1 | 6.8 | 7.3 | model bench ² | model, estimate from simulated noise |
| lock_corners, settling of a 0.5 ns step to ±30 ps | ≤ 1500 ns | 437.5 ns | not settled, 41.0 ps over the last 40 cycles | 637.5 ns | loop bench ³ | schematic and fitted oscillator |
| lock_count, divided minus reference edges over ten cycles | 0 | 0 | 0 | 0 | loop bench ³ | schematic |
| lock_sign, correction of a 100 ps offset | 1 | 1 | 1 | 1 | loop bench ³ | schematic |
| model_agreement, step response of model against transistors | ≤ 20% | 6.3% | 27.2% | 33.2% | loop bench ³ | model and schematic |
| power of the loop over the ten cycles | ≤ 36 mW at tt | 8.81 mW | 8.59 mW | 9.59 mW | loop bench ³ | schematic |
| lock_typical, whole loop on transistors | ≤ 1500 ns at tt | 318 ns | | | lock ⁴ | schematic |
| lock_typical_hold, largest error over the last 40 cycles | ≤ 30 ps at tt | 6.9 ps | | | lock ⁴ | schematic |
| logic_failures / logic_cases | 0 / ≥ 8 | 0 / 14 | | | logic, `tb/run_logic.sh` | model |
| logic_reset, controller outputs X or Z after reset | 0 | 0 | | | reset, `tb/run_reset.sh` (Icarus) | RTL |
| reference_spur, static_phase_error, logic_route, logic_setup, logic_hold | | not built | | | | |

1. `signoff sim` of bench `model` at each corner on the current cells, and the same figures in the CI run of commit f857c15.
2. The model bench inside the CI run of `bash .ci/run` on commit f857c15 (a clean clone, eight cores), with the controller's trim constant of 0.901. The jitter and filter figures come from the noise budget inside the same runs, at the codes of those cold starts.
3. `signoff sim` of bench `loop` at each corner on the current cells and the current constant (25.8, 25.4 and 29.8 min of CPU at tt, ss_hot and ff_cold), and the same figures in the CI run of commit f857c15. Power is judged at tt only. The model's step response differs from the settling run with the fitted oscillator by 6.3, 10.3 and 10.7%, and from the ten transistor cycles by 3.2, 27.2 and 33.2%.
4. `signoff sim` of bench `lock` at tt on the current cells (2270 s of CPU, 8.72 mW over the hold window). The CI run of commit 2036515, before the cell repairs, had not settled (`doc/failures/lock-settling-tail.rst`).

The ss_hot loop pulls the step in but then holds a static phase error near −40 ps, so it never stays inside ±30 ps (`doc/failures/loop-ss_hot-static-error.rst`): the integral node takes about 0.26 µA of net upward current at 125 °C, which is leakage into vi or a mismatch of the integral pump while both of its switches are on. The model and the ten transistor cycles disagree at ss_hot and ff_cold (`doc/failures/loop-corner-agreement.rst`), while the settling runs with the fitted oscillator agree with the model within about 10% at every corner, so the fault lies in the oscillator's fitted gain at the corners or in its real gain inside the loop. Both rows stay in `signoff/pending`.

### Noise budget

The budget (`wicktail/noise.py`, run inside the model bench and by `make noise`) takes the VCO's impulse sensitivity from one transient with 20 kicks on the tank and 20 on the tail node, the VCO's device noise from `.noise` at 16 bias points over the cycle, and `.noise` of the pumps with R and vref, the integral pump, the varactor gate bias, the bias taps, and kit-inverter estimates for the PFD, divider and buffer. Each source is shaped by the loop's transfer at the corner's fitted gains and trimmed code, and integrated from 10 kHz to 40 MHz. The reference is taken as ideal, as the specification's row does. Every figure is an estimate from simulated noise, not a periodic noise analysis.

| Corner, N | Jitter | VCO phase noise at 1 MHz, filter in / out | Largest source | Run |
|---|---|---|---|---|
| tt, 30 | 0.63 ps | −103.1 / −95.0 dBc/Hz | VCO tail bias, 0.51 ps | `python3 -m wicktail.noise --corner tt`, code 24, schematic |
| ss_hot, 30 | 0.42 ps | −110.5 / −103.7 dBc/Hz | proportional pump, 0.22 ps | as above at ss_hot |
| ff_cold, 30 | 0.69 ps | −101.7 / −94.4 dBc/Hz | VCO tail bias, 0.61 ps | as above at ff_cold |
| ff_cold, 31 | 0.99 ps | −97.7 dBc/Hz (filter out not run) | VCO tail bias, 0.94 ps | as above, N = 31 |

The VCO misses the plan's −112 dBc/Hz line at 1 MHz at tt and ff_cold, because the beta multiplier's noise reaches the tail through the unfiltered vbias_tail mirror (`doc/failures/vco-tail-bias-noise.rst`). An RC on the tail gate brought it to −115 dBc/Hz in a trial, but delayed the tail by 12 µs at power-up, so it was not kept. The fix (a filter bypassed during precharge) stands in `signoff/pending`. `doc/img/phase_noise.png` (`scripts/plot_noise.py`) shows the phase noise by source at ff_cold and N = 31, the worst of those runs.

### Oscillator and tuning

Figures from the development bench `vco_tune` at tt (ideal replicas of the bias, 50 fF per tank side), after the varactor gate resistors came down to 5 kΩ. The model bench measures the same quantities with the bias cell and the LO buffer at every corner (`doc/img/tuning_curves.png`, `scripts/plot_tuning.py`).

| Figure | Value | Plan | Run |
|---|---|---|---|
| Band 0 / band 15 at vp = vi = vmid | 2.594 / 2.286 GHz | 2.29 to 2.60 GHz | vco_tune |
| Mean band step | 20.5 MHz | about 20 MHz | vco_tune |
| Kvp at vmid (band 7) | 142.8 MHz/V | 150 MHz/V | vco_tune |
| Kvi at vmid (band 7) | 129.6 MHz/V | 75 MHz/V | vco_tune |
| Band range on vi, 0.3 to 0.9 V (least, band 15) | 51.8 MHz | ≥ 40 MHz | vco_tune |
| Least overlap of adjacent bands | 34.2 MHz | ≥ 10 MHz | vco_tune |
| Tail current, tail Vsd | 1.40 mA, 0.27 V | 1.5 to 3 mA, ≥ 0.2 V | vco_tune |
| Differential peak swing, band 0 | 0.86 V | near 0.9 V | vco_tune |
| Start-up from a kick through a kit buffer, with the real bias and buffer | 8.15 ns | ≤ 20 ns | vco_start |
| Trim chord of Kvp against its slope at vref, mean of the sixteen bands | 0.901 (tt), 0.815 (ss_hot), 0.910 (ff_cold) | | model bench fits |

Kvi is 1.7 times the plan's, because the vi pair was sized for a 40 MHz band range in the lowest band, where the C-V curve is not linear enough to give that range from 75 MHz/V. The integral pump therefore runs at code 5 (62.5 µA) instead of 8, which keeps Kvi·Ii at the plan's product. The tail runs at 1.4 mA, below the plan's 2 mA, because with the pairs coupled through capacitors the swing follows the tail current until the tail runs out of headroom (`doc/failures/vco-tail-current.rst`). The controller's trim constant uses the tt chord ratio, so at ss_hot, where the trim offsets reach ±0.27 V and the chord is flatter, the trim reads a lower gain and sets a higher code, which is why the ss_hot bandwidth sits near the top of its range.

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
| pump_prop | Up / down current at code 24, vp = vmid | 999.7 / 997.4 µA | 1 mA, ±5% | pump |
| pump_prop | Trim offsets of vp, codes 0, PFD running at N = 16, against 2·I_unit·R | −0.17% / −1.41% | ±5% at every corner | pump_trim, `signoff sim` at tt |
| pump_prop, pump_int | en to 90% of the current, code 1 / pump_prop at code 24 | 46 ns / 420 ns | | pump_enable |
| pump_int | Up / down current at code 8, vi = vmid | 99.5 / 99.5 µA | 100 µA | pump |
| pfd and pumps | Static phase error, no mismatch | +0.7 ps | ≤ 30 ps with mismatch | pump_offset |
| vi_window | Threshold offsets from vlo / vhi, hysteresis, current | −0.16 / +0.32 mV, 8.9 / 6.6 mV, 9.7 µA | ±20 mV, ≤ 20 µA | vi_window, `signoff sim` at tt |
| bias | vref move under two trim units (83.4 µA) | 1.08 mV | < 2.1 mV | bias |
| bias | vref noise at 100 kHz | 17.6 nV/√Hz | ≤ 20 nV/√Hz | bias |
| bias | Supply current | 412 µA | ≤ 0.5 mA | bias |

The vi_window rows hold at every corner in `signoff sim` runs (offsets within 0.9 mV, hysteresis 5.5 mV or more, current 12.1 µA at most), and so do the pump_trim rows (−3.3% at worst, trim_dn at ss_hot, where the sinks' bias line is still recovering from the step of vp).


## Controller

`pll_control` (`rtl/`) runs on the 80 MHz reference. The divided-clock counter runs on div_clk (up to 165 MHz at N = 16), and its window strobe, acknowledge and Gray-coded edge count cross through two-flop synchronisers. The count is read only after the acknowledge has fallen. late, vi_low and vi_high also enter through two flops. It passes `verilator --lint-only -Wall` and Yosys `read_slang` and `synth` (267 flops, no latches).

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 80 MHz reference |
| rst_n | in | 1 | asynchronous, low; released through two flops |
| div_clk | in | 1 | MMD output |
| late, vi_low, vi_high | in | 1 each | PFD flag and vi window |
| reg_write, reg_addr, reg_wdata | in | 1, 3, 8 | register bus, synchronous to clk |
| reg_rdata | out | 8 | register read, from reg_addr |
| en_bias | out | 1 | bias, VCO and vi window on |
| pre | out | 1 | vref and vgate precharge, the first 128 cycles |
| en_pump | out | 1 | both pumps on, from start-up |
| band | out | 4 | VCO band |
| p | out | 4 | N − 16 |
| ip_code, ii_code | out | 6, 4 | pump codes, 0 until the close |
| trim_up, trim_dn | out | 1 each | two pump units held during the trim counts |
| force_tap | out | 2 | 10 (vmid) until the close, then 00 |
| locked, lost_lock, search_fail, trim_fail, busy | out | 1 each | status |

| Address | Register | Access | Content | Reset |
|---|---|---|---|---|
| 0 | CONTROL | RW | bit 0 restart (reads 0), bit 1 forced band | 0 |
| 1 | N | RW | bits 4:0; a write of 16 to 31 restarts, any other value is refused and sets STATUS bit 5 | 30 |
| 2 | BAND | RW | write: the forced band; read: the band in use | 0 |
| 3 | IP_CODE | R | trimmed code | 0 |
| 4 | II_CODE | RW | bits 3:0 | 5 |
| 5 | STATUS | R, write 1 to clear | locked, lost lock, search fail, trim fail, busy, N refused (bits 0 to 5) | 0 |
| 6 | STATE | R | state code below | 0 |
| 7 | TRIM_DIFF | R | up count minus down count, 0 to 255 | 0 |

| State (code) | Action | Cycles |
|---|---|---|
| IDLE (0) | everything off | in reset |
| STARTUP (1) | bias, VCO and pumps on, codes 0, vi forced to vmid, N = 16 | 160 |
| SEARCH (2) | four bands, each settled 16 cycles and counted 512 against 32·N | 4 × 533 |
| NEIGHBOUR (3) | the band on the other side of the target, nearer count wins | 533 |
| TRIM_UP (4), TRIM_DN (5) | two units up, then down, 1024 cycles each | 1045 each |
| CHECK (6) | Ip code = round(40.21·N·0.901 / difference), clamped to 10..63; search fails if the mean count misses 64·N by more than 16 | 10 |
| TRACK (7) | closed loop; lock after 1024 cycles without late and inside the vi window, loss after four late cycles, 64 cycles outside the window, or an edge-count drift of two | |

The trim constant carries the ratio of the trim chord of Kvp to its slope at vref, 0.901, the mean of the sixteen bands in the model bench's tt fit. A write of N, or of the restart bit, runs the sequence again from start-up. The loop closes 61.6 µs after reset at N = 30 in the closed model loop at tt.

The logic bench (`tb/logic_bench.sv`, Verilator, the controller closed around the models with the tt fit in `tests/cases/logic_fit_tt.json`) runs 14 cases, each with its own pass or fail: cold start to lock at N = 30 and 31, a target that no band reaches (search fail, never locked), targets 0.9 and 0.1 of a step above a band, trims at 0.45 and 2.2 times the nominal gain and at 0.3 times (clamp and flag), a 1 MHz offset with vi pinned (never locks), loss after four late cycles, loss on a slipped divider edge, a write of N in lock, writes of N = 15 and 32 (refused), and reset in mid-search. The reset test (`tb/reset_test.sv`, Icarus) counts the output bits that are X or Z in reset and after release, with reg_rdata read at every address.

## Real-number models

One module a file in `model/`, each written as its equations with its parameters from the corner's fit (`fit.svh`, the package `fit_params`, made by `wicktail/fitfile.py` from the model bench's `fit.json`). `tests/test_models.py` checks each against a known answer in Icarus, and the delays in Verilator too.

| Model | Equations | Assertions |
|---|---|---|
| vco_model | f = f_vi(band, vi) + f_vp(band, vp) − f_vp(band, vmid), piecewise linear on the fitted points (seven on each), each half period scheduled from f | band X, vp or vi off the table by 20 mV for 1 µs, run while en is low |
| lo_buffer_model | lo_p = inp, lo_n and clk_div inverted, after the fitted delay | inp X |
| mmd_model | one output edge every 16 + p input edges, p taken at the output edge | p or clk X |
| pfd_model | tristate, reset after the fitted reset delay; late set when up or dn stays high longer than the fitted threshold from its own rise, held for the next cycle | inputs X, up and dn both high too long |
| pump_prop_model | vp = vref + I·R + (vp0 − vref − I·R)·exp(−Δt/(R·Cp)), I from the code and the two trim units, current after the fitted enable time | code X, up and dn both high past the reset delay, both trims held, vp at compliance for 1 µs |
| pump_int_model | dvi/dt = I/Ci; force ties vi to a tap with 250 ns | as pump_prop |
| vi_window_model | thresholds at the fitted offsets from vlo and vhi | en X, taps missing |
| bias_model | taps at their fitted values after en, vref settling with and without precharge | en or pre X |

## The lock bench

`benches/lock.sp` runs the whole loop on transistors at tt for 1.3 µs with trap and 8 ps steps (50 points a VCO cycle). It starts from preset codes on kit tie cells: N = 30, band 10, pump codes 26 and 5, and vi preset to 0.642 V, where a 40 ns run with the pumps off put band 10 at 2.400 GHz. The reference enters through 50 Ω with 100 ps edges into a kit buffer. The divider leaves its power-up state with two early edges, so two short passes first find them and the first regular edge, a single reference pulse clears the early edges from the PFD, and the 80 MHz train then starts 0.5 ns after the first regular divider edge. `wicktail/lock.py` reads the phase error at the PFD inputs for every reference cycle. settle_ns is the time from the first reference edge after which the error stays within ±30 ps, and hold_error_ps is the largest error over the last 40 reference cycles.

The plan allows 2 µs, but a 2 µs run took 3024 s (50 min) of CPU, past the 45 minutes at which the run is to be shortened, so the run was cut to 1.3 µs, which would hold a settling of up to about 780 ns and its 40 hold cycles. Three earlier runs did not settle (`doc/failures/lock-settling-tail.rst`). After the cell repairs the same deck settles in 318 ns with 6.9 ps over the hold window (`doc/img/lock_transient.png`, drawn by `scripts/plot_lock.py`). The PFD still starts with up asserted, so vp begins at 1.175 V; the loop bench's ten-cycle deck (`benches/loop/cycles.sp`) clears that start fault with the PFD's first-stage nodes set by `.ic` and a reference pulse for every power-up edge of the divider. The behavioural and mixed runs settle in 625 and 175 ns.

## Faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Slip | Row that catches it |
|---|---|---|
| controller_neighbour_compare | the neighbour count keeps the farther band | logic_failures (11 of 14 cases fail in a copy) |
| bank_msb_oversized | the bit 3 capacitors of the bank placed with ten units instead of eight | band_overlap (model bench; −13.8 MHz at tt and −7.1 MHz at ff_cold in a copy, with the cold starts still locking) |

A third patch, `bank_bits_swapped.patch` (bank bits 1 and 2 swapped on the VCO level), is a listed miss in `signoff/pending`: in a copy at tt it broke the model's cold start as well, so the model bench exited without figures, which signoff counts as a crash and not a catch. The fault in the offset row and the one in the layout are not built yet.

## CPU time

| Bench | CPU a corner | Corners | Run |
|---|---|---|---|
| lock | 38 min (2270 s for 1.3 µs) | tt | `signoff sim` at tt |
| model | 17 to 25 min (VCO staircase 12 to 16, noise budget 4 to 6, cold starts and trims 0.5) | 3 | `signoff sim` at each corner |
| loop | 25 to 30 min (the model bench's block decks and fit 13 to 19, the settling run 3 to 6, the ten cycles 7 to 8) | 3 | `signoff sim` at each corner |
| pump_trim | 4.2 min | 3 | `signoff sim` at tt |
| pfd, vco_start (ten mismatch samples at tt), vi_window | 0.3 to 1.2 min a run | 3 | `signoff sim` |
| logic, reset | 1 min together | none | `signoff sim` |
| faults: bank_msb_oversized (the model bench at every corner), controller_neighbour_compare (logic) | 67 min, 1 min | | estimate from the runs above |

The clean run spends about 215 core-minutes and the faults about 68 more, about 280 in all against the aim of 180, so CI on a two-core machine would need about 140 minutes. The model bench's VCO staircase and the loop bench's repeat of it are most of it. The VCO decks spend about 60% of each time step in the bias cell. The overrun stands in `signoff/pending` as `model_bench_cpu`. The CI run of commit f857c15 (`bash .ci/run` in a clean clone, eight cores, while two other model bench runs shared the machine for its first half hour) took 70.5 minutes: 1.8 minutes of unit tests, 52 minutes of benches with the lock run as the long pole, and 16.5 minutes of faults. It ended SIGNOFF OPEN with 35 of 42 rows met, every open row on `signoff/pending`, and both faults caught.

## Running it

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`. Both install the Python packages they need and build the netlists from the schematics first.

```
make lock     # the main job: the whole loop on transistors at tt (about 40 minutes)
make test     # unit tests, then signoff run signoff/pll.toml whole, then the pending list
```

`make model`, `make loop` and `make noise` run the model bench, the loop bench and the noise budget by hand at every corner, each corner in its own folder under `build/`. `make logic` runs the logic bench and the reset test. `make dev` runs the development benches of every cell at tt, and `scripts/run_bench benches/dev/NAME.sp CORNER` runs one at tt, ss_hot or ff_cold. `make plots` redraws `doc/img/lock_transient.png` from the last lock run. `scripts/plot_tuning.py` and `scripts/plot_noise.py` draw the tuning curves and the phase noise by source from the fit and budget files of a run.

The project needs `signoff`, the sign-off command that CI runs (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints. The project also needs ngspice, xschem, Icarus Verilog, Verilator and the IHP SG13G2 kit, and Python 3 with numpy, scipy, pytest and matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written levels above them and the coil model |
| `rtl/` | the controller |
| `model/` | real-number models of the analog blocks |
| `tb/` | the closed model loop, the logic bench, the reset test and the model's step response |
| `benches/` | sign-off decks, with the model bench's block decks in `model/`, the loop bench's in `loop/` and the noise budget's in `noise/` |
| `benches/dev/` | development benches, one per cell, and the mixed loop deck |
| `wicktail/` | measurements, fit, loop arithmetic and noise budget in Python |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failure notes and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the faults in `tests/faults/` |
