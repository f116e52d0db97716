# wicktail-lo

wicktail-lo is an integer-N charge-pump synthesizer IP in IHP SG13G2. It makes the 2.40 and 2.48 GHz local oscillator of a 2.4 GHz transceiver from an 80 MHz reference (N = 30 or 31), from 1.2 V ±5% over −40 to 125 °C. Its oscillator is a complementary LC VCO with a 2f0 tail noise filter, after Gil et al., "A −119.2 dBc/Hz at 1 MHz, 1.5 mW, Fully Integrated, 2.5-GHz, CMOS VCO Using Helical Inductors" (Section II), carried into this kit at 1.2 V. The loop is a type-II dual-path design: a proportional pump drives one varactor pair through R ∥ Cp, and an integral pump charges Ci, which drives a second pair.

Every analog block is a transistor-level schematic, and the switched-capacitor bank of the VCO is also drawn in Magic, so that every bench of the loop simulates its extraction. The SystemVerilog controller picks the band, trims the loop bandwidth and watches lock. Each analog block has a real-number model fitted at every corner to block simulations that the model bench makes. The whole loop runs on transistors at tt and settles a 0.5 ns phase step in 200 ns. At every corner the loop bench settles the same step with a fitted oscillator and runs ten reference cycles all on transistors. Every unmet row and unbuilt part stands in `signoff/pending`.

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
| bias | xschem | vdd vss en pre tail0 tail1 tail_bypass vbias_tail vbp vgate ibias_p ibias_i vlo vmid vhi vref |
| vi_window | xschem | vdd vss en vi vlo vhi low high |
| swing_detect | xschem | vdd vss en outp outn ok |
| vco | SPICE (`spice/vco.spice`) | vco_core, vco_bank, 3 nH tank coil and 5.6 nH tail filter coil as pi models |
| mmd | SPICE (`spice/mmd.spice`) | four div23, N = 16 + P |
| pll | SPICE (`spice/pll.spice`) | the whole analog synthesizer (the controller is outside it) |
| pll_control | SystemVerilog (`rtl/`) | the controller, below |

The tank sets its own common mode. The NMOS pair's gates are biased through rppd from the common mode sensed on outp and outn, so that pair is diode-connected for common mode only and the drains settle at its Vgs for its share of the tail current. Both pairs are cross-coupled through cap_cmim, so the stack needs only saturation voltages at 1.14 V. Band code 15 is the lowest band, because a bit at 1 switches its capacitor in.

## Results

Each figure names its run and says whether it comes from the model, the schematic, or both (the loop bench's settling run has the transistor PFD, pumps and bias with a fitted oscillator and divider). "Extracted" means that the bank is its joined extraction and every other cell its schematic, which is how `signoff/pll.toml` simulates every bench. `signoff sim` runs are runs of one bench at one corner through `signoff sim signoff/pll.toml BENCH --corner C`, which is what CI runs at every corner. Development benches run through `scripts/run_bench benches/dev/NAME.sp CORNER`, on the schematics alone.

### Specification rows by corner

| Row | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| band_low, lowest frequency of the sixteen bands | ≤ 2.38 GHz | 2.2369 | 2.1611 | 2.3197 | model bench ¹ | extracted |
| band_high, highest frequency | ≥ 2.50 GHz | 2.6273 | 2.5501 | 2.7084 | model bench ¹ | extracted |
| band_overlap, least overlap of adjacent bands | ≥ 10 MHz | 35.0 | 27.3 | 42.4 | model bench ¹ | extracted |
| bandwidth_low / bandwidth_high after trim, every band, N = 30 and 31 | 1.5 to 2.5 MHz | 1.70 to 1.86 | 1.96 to 2.24 | 1.76 to 1.92 | model bench ¹ | model, charge gain fitted |
| phase_margin, least | ≥ 55° | 62.4 | 63.9 | 62.1 | model bench ¹ | model, charge gain fitted |
| bandwidth_charge_low / bandwidth_charge_high / phase_margin_charge, the same with the charge gains as measured | 1.5 to 2.5 MHz / ≥ 55° | 1.70 to 1.86 / 62.4 | 1.96 to 2.24 / 63.9 | 1.76 to 1.92 / 62.1 | model bench ¹ | model, charge from schematic |
| lock_time, reset to within 50 kHz, worse of N = 30 and 31 | ≤ 80 µs | 64.0 | 64.5 | 63.9 | model bench ¹ | model |
| jitter, 10 kHz to 40 MHz, worse of N = 30 and 31 | ≤ 1.5 ps (stretch 1.2) | 0.41 | 0.42 | 0.33 | model bench ¹ | model, estimate from simulated noise |
| filter_benefit, phase noise at 1 MHz with the tail filter against without, N = 30 | ≥ 3 dB (stretch) | 4.2 | 2.1 (stretch missed) | 5.2 | model bench ¹ | model, estimate from simulated noise |
| vco_phase_noise, free-running VCO at 1 MHz, worse of N = 30 and 31 | ≤ −112 dBc/Hz | −113.3 | −115.0 | −113.9 | model bench ¹ | model, estimate from simulated noise |
| lock_corners, settling of a 0.5 ns step to ±30 ps | ≤ 1500 ns | 662.5 ns | 625.0 ns | 687.5 ns | loop bench ² | extracted and fitted oscillator |
| lock_count, divided minus reference edges over ten cycles | 0 | 0 | 0 | 0 | loop bench ² | extracted |
| lock_sign, correction of a 100 ps offset | 1 | 1 | 1 | 1 | loop bench ² | extracted |
| model_agreement, step response of model against transistors | ≤ 20% | 12.4% | 13.4% | 12.3% | loop bench ² | model and extracted |
| lock_model_agreement, the model against the whole-transistor lock run, first 40 cycles | ≤ 20% at tt | 2.4% | | | lock ³ | model and extracted |
| power of the loop over the ten cycles | ≤ 36 mW at tt | 7.96 mW | 7.59 mW | 8.59 mW | loop bench ² | extracted |
| pfd_charge, charge per cycle against unit current times error, ±20 / ±100 ps, proportional pump | 0.9 to 1.1 | 1.20 / 1.19 | 1.21 / 1.23 | 1.22 / 1.15 | pfd_charge ⁷ (pending) | schematic |
| pfd_charge, the same for the integral pump | 0.9 to 1.1 | 1.11 / 1.18 | 1.24 / 1.26 | 1.20 / 1.19 | pfd_charge ⁷ (pending) | schematic |
| proportional_resistance / integral_capacitance at 1 MHz | 2.125 to 2.875 kΩ / 10.625 to 14.375 pF | 2.51 / 12.61 | 2.80 / 13.87 | 2.25 / 11.36 | loop_filter ⁷ | schematic |
| vco_swing, tank differential peak at the tail code reached, band 9 | ≥ 0.6 V | 0.717 (code 0) | 0.680 (code 0) | 0.719 (code 0) | vco_amplitude ⁵ | extracted |
| vco_lo_swing, lo_p into 150 fF driven by the oscillator at the code reached, band 9 | ≥ 1.0 V | 1.26 | 1.19 | 1.32 | vco_amplitude ⁵ | extracted |
| vco_amplitude_ok, swing detector passing at the code reached | 1 | 1 | 1 | 1 | vco_amplitude ⁵ | extracted |
| swing_threshold, differential peak at which ok sets, with the tank's 2f0 common-mode ripple | 0.6175 to 0.6825 V | 0.651 | 0.639 | 0.663 | swing_detect ⁶ | schematic |
| swing_threshold_mismatch / swing_threshold_sigma, ten samples at tt | 0.6175 to 0.6825 V / ≤ 12 mV | 0.531 to 0.700 / 53.3 mV (pending) | | | swing_detect ⁶ | schematic |
| swing_load / swing_current / swing_ok_time | ≤ 10 fF / ≤ 50 µA / ≤ 300 ns | 6.31 / 24.3 / 92.3 | 6.66 / 21.6 / 131.4 | 5.98 / 27.6 / 63.2 | swing_detect ⁶ | schematic |
| lock_typical, whole loop on transistors | ≤ 1500 ns at tt | 200.0 ns | | | lock ³ | extracted |
| lock_typical_hold, largest error over the last 40 cycles | ≤ 30 ps at tt | 6.2 ps | | | lock ³ | extracted |
| logic_failures / logic_cases | 0 / ≥ 8 | 0 / 14 | | | logic, `tb/run_logic.sh` | model |
| logic_reset, controller outputs X or Z after reset | 0 | 0 | | | reset, `tb/run_reset.sh` (Icarus) | RTL |
| bank_q, every capacitor in, at 2.44 GHz | ≥ 40 | 53.7 | 47.1 | 54.2 | bank, `signoff run signoff/vco_bank.toml` | extracted |
| reference_spur, first harmonic of vp and vi at 80 MHz times Kvp and Kvi | ≤ −42 dBc | −54.5 | −47.1 | −57.5 | spur ⁴ | schematic, bank extracted |
| static_phase_error, skew of zero integral charge, ten mismatch samples at tt | ≤ 30 ps | −16.5 to +3.4 ps | | | offset ⁴ | schematic |
| offset_tt_samples / offset_ss_hot / offset_ff_cold, thirty samples at tt, ten at ss_hot and ff_cold | ≤ 30 ps | −28.0 to +10.3 ps | −13.3 to +24.6 ps | −10.0 to +5.4 ps | offset ⁴ | schematic |
| offset_window_ends, nominal devices, vi started at vlo / vhi | ≤ 30 ps | +6.9 / −3.0 ps | +3.0 / +2.4 ps | +6.0 / +9.5 ps | offset ⁴ | schematic |
| offset_vlo_ss_hot / offset_vhi_ss_hot / offset_vhi_ff_cold, ten samples with vi started at vlo, thirty at vhi | ≤ 30 ps | | −15.3 to +10.6 / −28.7 to +23.3 ps | vhi −10.6 to +24.0 ps | offset ⁴ | schematic |
| offset_vi_sweep (outside CI), nominal devices, vi started at eleven points from vlo to vhi, lowest and highest | ≤ 30 ps | −6.5 (0.48 V) to +6.9 (vlo) ps | +2.4 (vhi) to +14.9 (0.51 V) ps | −0.6 (0.50 V) to +9.5 (vhi) ps | offset, `make offset_window` ⁴ | schematic |
| offset_vlo_tt / offset_dip_tt / offset_peak_ss_hot / offset_dip_ff_cold (outside CI), thirty samples at the sweep's extremes | ≤ 30 ps | vlo −17.3 to +23.8 ps; 0.48 V **−34.6** to +9.2 ps (missed) | 0.51 V −13.6 to **+30.5** ps (missed) | 0.50 V −22.8 to +13.0 ps | offset, `make offset_window` ⁴ | schematic |
| logic_route / logic_setup / logic_hold, stock flow, slow and fast corners, 5% derate | 0 / ≥ 0 / ≥ 0 ns | 0 / 2.82 / 0.13 | | | flow, `flow/run.sh` | routed netlist |

The figures come from the CI run of commit 47a40e0 (`bash .ci/run` in a clean clone with an empty HOME, pinned to two cores, see CPU time), except where a note says otherwise. That run ended SIGNOFF PASS for `signoff/vco_bank.toml` and SIGNOFF OPEN for `signoff/pll.toml`: every row was met except the six that stand in `signoff/pending` (the four pfd_charge gains and the two sampled swing-threshold rows) and the stretch row filter_benefit at ss_hot, all four faults were caught, and it exited 0. lock_sign, which read 0 at ff_cold in the CI run of 5071855, now reads 1 at every corner, since the correction's gain is fitted with the drift known. `doc/datasheet.rst` gives every row at every corner from the same run, generated by `scripts/datasheet_tables.py`.

1. Bench `model` at each corner, with the trim constants 0.83 and 1.32. The oscillator's table is fitted to the tank's equation from the vi ends of every band and the full curves of bands 0 and 15 (`doc/vco-table.rst`), and the band rows come from measured points. The jitter, filter and VCO noise figures come from the noise budget inside the same runs, at the codes of their cold starts.
2. Bench `loop` at each corner, at the Ip codes that the trim constants 0.83 and 1.32 give (18 in band 8 at tt). It fits only the band that the loop locks in: a run of bands 0, 5, 10 and 15 at vmid picks the band nearest 2.4 GHz from 1/f² as a quadratic in the code, and that band alone is then measured at all thirteen points with the divider, PFD, pumps and bias decks in the bench's own folder. Power is judged at tt only. The ten transistor cycles run once, from a single start-up with the reference 100 ps late, and the model is started with the drift read from the last two divided edges before the train (+0.83, +5.97 and −5.09 ps a cycle at tt, ss_hot and ff_cold), so that the drift cancels in the comparison (`doc/failures/loop-corner-agreement.rst`). The model's step response differs from the settling run with the fitted oscillator by 12.4, 13.4 and 12.3% and from the ten cycles by 5.1, 1.8 and 0.4%, and the row takes the larger of the two. With the integral pump balanced (note 4) the settling runs hold 11.8, 13.3 and 12.4 ps over their last 40 cycles. Until the train starts, the PFD's reference input follows the divider through a behavioural source, which `signoff/pending` lists (`doc/failures/loop-cycles-start.rst`).
3. Bench `lock` at tt, 8.67 mW over the hold window, at the proportional code 25 that the trim set with its earlier constant (`signoff/pending`, lock_trimmed_code). It starts in band 8 with vi at 0.630 V and the PFD's state nodes set (see The lock bench). Its first error is −469 ps, it settles in 200 ns and holds 6.2 ps over its last 40 cycles. `doc/img/lock_transient.png` is from the lock run of the CI run of commit 5071855. Before the train, vp dips at each divider edge, since the multiplexer's copy reaches the PFD after it.
4. Benches `spur` and `offset` (`benches/offset.sp`, `wicktail/spur.py`). The offset deck runs the PFD, both pumps at codes 25 and 5 and the bias cell, with vp and vi loaded by the bank's varactor pairs in band 8 and the vi window, the tank held at its common mode, and finds the skew of zero integral charge by a secant search (a one-cycle run at skew 0, then a second skew from its drift, and secants until a step is under 2 ps, at most four runs, `doc/failures/offset-search-one-transient.rst`, `doc/failures/offset-search-wide-secant.rst`). The spur bench runs the same deck with nominal devices and a further run at that skew, takes the complex first harmonic of vp and vi over two reference periods, and weighs them by Kvp and Kvi from a short VCO run in band 8. The locked row of the static phase error is judged on ten samples at tt. The project's rows add twenty more samples at tt (the thirty share their first ten runs with the locked row), ten at ss_hot, ten at ff_cold, and nominal runs at every corner with vi started at vlo and at vhi (the deck's vi_share, a quarter and three quarters of the supply). The project's rows also take ten samples with vi started at vlo at ss_hot, and thirty with vi started at vhi at ss_hot and at ff_cold. The offset figures in the table come from the CI run of commit 47a40e0, and `signoff sim signoff/pll.toml offset` at every corner on the same tree gave the same figures. Within the rows of `signoff/pll.toml`, the worst samples are sample 8 at ss_hot with vi at vhi (−28.7 ps) and sample 25 at tt with vi at 0.63 V (−28.0 ps), 1.3 and 2.0 ps from the limit. Inside the window the same sample 25 at tt reads −34.6 ps with vi at 0.48 V, which fails (below). Thirty samples with vi started at vlo, run by hand the same way with `--samples 30 --at vi_share=0.25`, read −25.9 to +19.5 ps at ss_hot and −16.0 to +19.6 ps at ff_cold; they are not rows, since CI's time does not hold forty more searches. The forty searches added for the thirty-sample rows are counted under CPU time (`doc/failures/offset-dump-buffer.rst`). `make offset_window` runs `signoff/offset_window.toml`, outside CI, since CI's time does not hold its 153 searches. This covers the offset bench with nominal devices at eleven points from vlo to vhi at every corner, and thirty samples at each extreme of that sweep that no row of `signoff/pll.toml` takes: tt at vlo and at 0.48 V, ss_hot at 0.51 V and ff_cold at 0.50 V. Its last run, on the tree of commit 7595ccb (the cells of 47a40e0), ended SIGNOFF OPEN, with offset_dip_tt and offset_peak_ss_hot missed and standing in `signoff/pending` (`doc/failures/offset-vi-window.rst`).
5. Bench `vco_amplitude` at each corner: the oscillator driving the LO buffer, the divider's first stage and the swing detector, with kit flops raising the tail code from 0 while the detector reads low. The run ends once ok has held for 20 ns and the swing has settled to within 1 mV (`doc/failures/vco_amplitude-early-read.rst`). Every CI corner keeps code 0. Start-up 8.70, 12.98 and 6.78 ns, tank common mode 0.465, 0.499 and 0.444 V. At ss, −40 °C and 1.14 V the step reaches code 3, where the tank swings 0.688 V, lo_p 1.21 V and the detector passes; the other three crossings keep code 0 (`make crossings` on the tree of commit a7ebd75, `doc/crossings.rst`).
6. Bench `swing_detect` at each corner. The drive carries the tank's common-mode ripple at 2f0, 3% of the differential amplitude, since the detector's pair sees the dip of the common mode at each peak (`doc/failures/swing_detect-tank-common-mode.rst`). The threshold is bisected over 0.45 to 0.85 V in eight runs, each stopped once ok sets. Ten mismatch samples at tt put it at 0.531 to 0.700 V, five outside the window, with a standard deviation of 53.3 mV against 12 mV, so both sampled rows stand in `signoff/pending`. The detector has not been changed for them yet.
7. Benches `pfd_charge` and `loop_filter` at each corner. `benches/pfd_charge.sp` runs the bias cell, the PFD and both pumps at codes 24 and 5 with ideal 80 MHz edges and vp and vi held at vmid, sets one phase error a cycle from −500 to +500 ps, and takes the charge of each cycle from the holding sources; each gain is the slope over ±20 or ±100 ps divided by the unit current from the 200 to 500 ps errors. `benches/loop_filter.sp` reads R, Cp and Ci from the pumps' output admittance at 1 MHz.

The integral pump holds its own charge near balance at zero skew. Its dump switches are narrower than its output switches (SUD 5.75 µm against 8 µm in SUO, SDD 2.2 µm against 4 µm in SDO), so that while a pair dumps, xp sits higher and xn lower than they sit on vi. At each hand-over the step of xp adds charge to vi and the step of xn takes some, and the two steps offset the dn excess that the PFD's pulses and the switch timing leave (`doc/failures/offset-pump-int-balance.rst`, `doc/failures/loop-ss_hot-static-error.rst`). The loop settles at every corner. The balance still moves with vi, by 10 to 13 ps across the window at each corner, and not in a straight line: it is lowest near 0.48 V at tt and highest near 0.51 V at ss_hot. At those two points one sample of thirty exceeds 30 ps (−34.6 and +30.5 ps). The charge of each output switch depends on the level of the node behind it, and that level stops following vi at one end of the window. The narrow dump switch cancels this only where the down cascode MCAS stays in saturation, and MCAS leaves saturation near vlo, and at ss_hot across most of the window. Ten changes to pump_int were tried with nominal devices. Each one failed in one of three ways: it left the balance 16 ps or more from zero somewhere in the window, it spread the balance wider at some corner, or it was run at tt alone (`doc/failures/offset-vi-window.rst`). The integral pump's unit sources are 40 µm wide at 2 µm, so that at ss_hot they lose only 2.0% of their current with vi at vhi. The dump buffer holds dump within 1.1 mV of vi from vlo to vhi at every corner, because each mV between the two moves the balance by about 3.5 ps through the 600 µm of source drains on xu (`doc/failures/offset-dump-buffer.rst`). The static phase error's figures are in the table above and in `doc/datasheet.rst`. At ss_hot most of its spread over mismatch samples comes from the PFD and from the dn switches, which run with less overdrive than their threshold with vi at vhi, and neither has been made smaller. The model and the ten transistor cycles disagreed at ss_hot by 44 to 48% in earlier CI runs. The fitted oscillator gain was not the cause (`doc/failures/loop-corner-agreement.rst`). The ten-cycle run started from a preset about 2.6 MHz off the locked frequency at ss_hot, because the varactor gate bias sits at a different level in each deck after the tank's start-up, and the phase drifted from the first cycle. The loop bench now reads that drift from the divider's edges before the ten cycles and starts the model with the same drift, so that it cancels in the comparison. The correction's sign is then fitted as the gain alone, with the drift known. The rest was a PFD whose charge per cycle rose 1.6 to 1.8 times as fast as unit current times phase error near zero at ss_hot. Its first driver stages are now four times larger, which brings that to 1.15 to 1.24 at every corner (`benches/pfd_charge.sp`, `doc/failures/pfd-charge-gain.rst`). The last 10 to 20% is in the switch timing of the pumps and stays in `signoff/pending`. The model's pumps and the controller's trim carry the charge gain that remains (see Controller).

### Noise budget

The budget (`wicktail/noise.py`, run inside the model bench and by `make noise`) takes the VCO's impulse sensitivity from one transient with 20 kicks on the tank and 20 on the tail node, the VCO's device noise from `.noise` at 16 bias points over the cycle, and `.noise` of the pumps with R and vref, the integral pump, the varactor gate bias, the bias taps, and kit-inverter estimates for the PFD, divider and buffer. Each source is shaped by the loop's transfer at the corner's fitted gains and trimmed code, and integrated from 10 kHz to 40 MHz. The reference is taken as ideal, as the specification's row does. Every figure is an estimate from simulated noise, not a periodic noise analysis.

The ISF runs record 20 kicks a node, 3 cycles apart, from 14 ns, and the divider is replaced by its 20 fF clock load, which moved the figures of the model bench's runs by at most 0.22 dB at tt and 0.76 dB at ff_cold (`doc/noise-isf-scaling.rst`). The runs limit the time step to 8 ps, about 52 points a cycle, where 200 are the rule for jitter, which `signoff/pending` lists.

The table below comes from the noise budgets inside the model bench of the CI run of commit a7ebd75 (model fitted to the schematic with the bank extracted; estimates from simulated noise), the tail gate filtered and the tail code at 0, at the band and pump code of each cold start. "Filter out" is the VCO with its 2f0 tail filter removed; the budget runs it for N = 30 only.

| Corner, N | Band, pump code | Jitter | VCO phase noise at 1 MHz, filter in / out | Largest sources | 
|---|---|---|---|---|
| tt, 30 | 8, 23 | 0.38 ps | −115.0 / −110.2 dBc/Hz | proportional pump 0.24 ps, integral pump 0.21, NMOS pair 0.10, bias taps 0.10 |
| tt, 31 | 4, 22 | 0.40 ps | −113.6 dBc/Hz | proportional pump 0.24 ps, integral pump 0.22, NMOS pair 0.13, bias taps 0.10 |
| ss_hot, 30 | 5, 21 | 0.41 ps | −115.6 / −113.4 dBc/Hz | proportional pump 0.25 ps, integral pump 0.21, PFD and divider 0.15, bias taps 0.11 |
| ss_hot, 31 | 1, 20 | 0.42 ps | −115.1 dBc/Hz | proportional pump 0.26 ps, integral pump 0.21, PFD and divider 0.15, bias taps 0.11 |
| ff_cold, 30 | 12, 25 | 0.33 ps | −114.6 / −110.0 dBc/Hz | integral pump 0.19 ps, proportional pump 0.18, NMOS pair 0.13, bias taps 0.08 |
| ff_cold, 31 | 8, 24 | 0.33 ps | −114.7 dBc/Hz | integral pump 0.19 ps, proportional pump 0.18, NMOS pair 0.10, PMOS pair 0.09 |

Before the tail gate was filtered, on the schematic bank of 54 fF units, the VCO tail bias was the largest source at tt and ff_cold (0.51 and 0.61 ps at N = 30, jitter 0.63 and 0.69 ps, `python3 -m wicktail.noise`), and the CI run of b940777 gave the VCO at 1 MHz and N = 30 as −100.3, −108.7 and −98.7 dBc/Hz at tt, ss_hot and ff_cold on the extracted bank.

The VCO missed the plan's −112 dBc/Hz line at 1 MHz at tt and ff_cold in those runs, because the beta multiplier's noise reached the tail through the unfiltered vbias_tail mirror (`doc/failures/vco-tail-bias-noise.rst`). The bias cell now feeds the tail gate through 350 kΩ of rppd with 20 pF of cap_cmim to vdd (a corner near 20 kHz), shorted by two transmission gates while pre or tail_bypass is high, so start-up and a code step settle in 164 ns or less at every corner and crossing. The tail gate then carries 2.6 to 2.9 nV/√Hz at 1 MHz at the CI corners, against 89 nV/√Hz before (bias bench, `signoff sim crossings/pll.toml bias`). The budget's tail copy is driven from the vbias_tail port and so sees the filter. With it the pumps and the bias taps lead the budget at every corner (table above), the VCO meets −112 dBc/Hz at 1 MHz at every corner (row vco_phase_noise), and the 2f0 tail filter still lowers the VCO's phase noise at 1 MHz by 4.8 dB at tt and 4.6 dB at ff_cold but only 2.2 dB at ss_hot, under the stretch row's 3 dB (`signoff/pending`). `doc/img/phase_noise.png` (`scripts/plot_noise.py`) shows the phase noise by source at ss_hot and N = 31, the worst of the six budgets of the CI run of commit a7ebd75 (0.42 ps).

### Oscillator and tuning

The band figures come from the model bench's fit at tt on the extracted bank (`signoff sim signoff/pll.toml model --corner tt`), which measures the oscillator with the bias cell, the LO buffer and the divider load (`doc/img/tuning_curves.png`, `scripts/plot_tuning.py`). The tail and swing figures come from the development bench `vco_tune` at tt (ideal replicas of the bias, 50 fF per tank side), run on the bank of 54 fF units before it was drawn.

| Figure | Value | Plan | Run |
|---|---|---|---|
| Band 0 / band 15 at vp = vi = vmid | 2.591 / 2.263 GHz | 2.29 to 2.60 GHz | model bench, extracted |
| Mean band step | 21.9 MHz | about 20 MHz | model bench, extracted |
| Kvp at vmid (band 7) | 149.7 MHz/V | 150 MHz/V | model bench, extracted |
| Kvi at vmid (band 7) | 137.1 MHz/V | 75 MHz/V | model bench, extracted |
| Band range on vi, 0.3 to 0.9 V (least, band 15) | 52.4 MHz | ≥ 40 MHz | model bench, extracted |
| Least overlap of adjacent bands | 35.0 MHz | ≥ 10 MHz | model bench, extracted |
| Tail current | 1.41 mA | 1.5 to 3 mA | model bench, extracted |
| Tail current, tail Vsd | 1.40 mA, 0.27 V | 1.5 to 3 mA, ≥ 0.2 V | vco_tune, schematic |
| Differential peak swing, band 0 | 0.86 V | near 0.9 V | vco_tune, schematic |
| Start-up from a kick through a kit buffer, with the real bias and buffer | 8.28 ns (8.27 to 8.69 over ten mismatch samples) | ≤ 20 ns | vco_start at tt, extracted |
| Trim chord of Kvp against its slope at vref, mean of the sixteen bands | 0.898 (tt), 0.810 (ss_hot), 0.91 (ff_cold) | | model bench fits, extracted |

Kvi is 1.7 times the plan's, because the vi pair was sized for a 40 MHz band range in the lowest band, where the C-V curve is not linear enough to give that range from 75 MHz/V. The integral pump therefore runs at code 5 (62.5 µA) instead of 8, which keeps Kvi·Ii at the plan's product. The tail runs at 1.4 mA, below the plan's 2 mA, because with the pairs coupled through capacitors the swing follows the tail current until the tail runs out of headroom (`doc/failures/vco-tail-current.rst`). The tail has a 2-bit code in the bias cell (10, 12, 14 or 16 units of the beta multiplier's branch current, 1.41 to 2.29 mA at tt), and the swing detector reads the tank. At ss, −40 °C and 1.14 V the tail follows the beta multiplier down to 0.91 mA at code 0 and the tank swings only 0.44 V, too little for the LO buffer. With the shipped controller the synthesizer therefore does not work at that crossing. The divider gives no output, so the band search counts nothing and the loop does not lock. The amplitude-step bench raises the code to 3 there, and the tank then swings 0.688 V with lo_p at 1.21 V (`make crossings`, `doc/crossings.rst`). Every CI corner keeps code 0. The detector itself still reads low at code 3 at that crossing, which stands in `signoff/pending`, and the controller's amplitude step is not built yet. At ss_hot the trim offsets reach ±0.27 V, where the chord is flatter, so the trim reads a lower gain and sets a higher code than at tt. The controller's trim constant sits between the tt and ss_hot ratios for that reason (see Controller).

### Switched bank and its layout

vco_bank is the one drawn block (`doc/img/bank_layout.png`, 65.0 × 196.5 µm). `layout/vco_bank.tcl` places the kit's generators for cap_cmim, rppd and the NMOS devices in Magic and wires them in straight segments, mirrored about the tank's centre line, with each switch between its two capacitor arrays. `make layout` runs it and then `layout/markers.py`, which adds the EXTBlock marker over each rppd body that Magic leaves out. `make extracted` has `signoff extract` extract the GDS and match it to the schematic, and `wicktail/extraction.py` then joins Magic's 217 transistor fingers into 16 devices, each one finger multiplied by m with the fingers' mean diffusion areas. Every wiring capacitance stays. Both configurations simulate the joined netlist. On Magic's own netlist the model bench's VCO staircase did not finish within its 30 minutes at tt, while bank_q on the two netlists agrees within 0.03% (`doc/failures/bank-joined-rf-fingers.rst`).

`signoff run signoff/vco_bank.toml` passes whole on the current tree: no DRC error in the kit's deck, LVS matches 42 devices and 10 ports, 613 fF of wiring capacitance, and the layout fault is caught. The bank's area as signoff reports it (vco_bank.area_um2) is 12,772 µm².

| Figure, schematic → extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band 0 at vp = vi = vmid (GHz) | 2.7120 → 2.5910 | 2.6348 → 2.5188 | 2.7933 → 2.6662 |
| Band 15 at vmid (GHz) | 2.2927 → 2.2632 | 2.2102 → 2.1822 | 2.3817 → 2.3494 |
| Least band step at vmid (MHz) | 21.5 → 17.3 | 22.4 → 18.5 | 21.1 → 16.3 |
| Least overlap of adjacent bands (MHz) | 28.0 → 35.0 | 21.5 → 27.3 | 35.0 → 42.4 |
| Kvp at vmid, band 7 (MHz/V) | 146.0 → 149.7 | 132.0 → 131.4 | 166.4 → 172.4 |
| Kvi at vmid, band 7 (MHz/V) | 132.2 → 137.1 | 117.1 → 121.2 | 151.3 → 155.8 |
| bank_q, every capacitor in, 2.44 GHz | 51.6 → 53.7 | 48.4 → 47.0 | 49.7 → 54.2 |

The oscillator figures come from the fits of `signoff sim signoff/pll.toml model` at each corner, with `--schematic` for the schematic, and bank_q from `signoff sim signoff/vco_bank.toml bank` in the same two ways. The extraction lowers band 0 by about 120 MHz and band 15 by about 30 MHz. The switch nodes carry the switches' finger metal (45 fF between the two nodes of bit 3) and the capacitors' bottom plates, which raise the bank's off-state capacitance more than its on-state capacitance. The first drawn bank lost so much range that band_high failed at ss_hot, so the bank was resized on its extraction (`doc/failures/bank-extracted-range.rst`): 70 fF units, 17.5 µm of switch a unit and 690 fF fixed. The schematic alone now runs about 120 MHz high in band 0, with band steps up to 35 MHz, and on it the model's cold start took vi below the fitted table at tt (N = 31) and at ss_hot (N = 30) in the runs of that change. The schematic is not the view that signs off, and on the extraction the cold starts lock at every corner. The tank nodes see 39.8 and 39.9 fF of wiring to ground in the current extraction, because every switched capacitor has its top plate on its tank node and the fixed capacitor is two halves turned against each other (`doc/failures/bank-plate-orientation.rst`).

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
| pump_prop | Trim offsets of vp, codes 0, PFD running at N = 16, against 2·I_unit·R | −0.29% / −0.61% | ±5% at every corner | pump_trim, CI of 47a40e0 at tt |
| pump_prop, pump_int | en to 90% of the current, code 1 / pump_prop at code 24 | 46 ns / 420 ns | | pump_enable |
| pump_int | Up / down current at code 8, vi = vmid | 99.5 / 99.5 µA | 100 µA | pump |
| pfd and pumps | Static phase error, no mismatch, loaded by the varactor pairs, vi at vlo / 0.48 V / vhi | +6.9 / −6.5 / −3.0 ps | ≤ 30 ps with mismatch | offset, `make offset_window` at tt on 7595ccb |
| vi_window | Threshold offsets from vlo / vhi, hysteresis, current | −0.16 / +0.32 mV, 8.9 / 6.6 mV, 9.7 µA | ±20 mV, ≤ 20 µA | vi_window, `signoff sim` at tt |
| bias | vref move under two trim units (83.4 µA) | 0.54 mV | < 2.1 mV | bias |
| bias | vref output resistance sinking / sourcing 200 µA | 7.0 / 5.8 Ω | ≤ 25 Ω at every corner and crossing | bias |
| bias | vref noise at 100 kHz | 14.1 nV/√Hz | ≤ 20 nV/√Hz | bias |
| bias | Tail current at codes 0 and 3, ratio | 1.409 / 2.293 mA, 1.627 | 1.6 | bias |
| bias | Tail settling to 2% after a code step with the bypass, step when the bypass opens | 96 ns, +0.25% | | bias |
| bias | Tail gate noise at 1 MHz | 2.75 nV/√Hz | | bias |
| bias | Supply current | 430 µA | ≤ 0.5 mA | bias |
| swing_detect | Rising / falling threshold with the tank's common-mode ripple, load a side, current | 0.652 / 0.632 V, 6.31 fF, 24.3 µA | 0.65 V ± 5%, ≤ 10 fF, ≤ 50 µA | swing_detect, CI run of commit a7ebd75 at tt |

The bias figures come from `signoff sim crossings/pll.toml bias` at tt on the tree of commit 743c474, and its rows hold at all seven corners (`doc/crossings.rst`). The vref follower's sink now follows its load: MO4 copies the output device's current at 1:14 and the sink mirror takes what it no longer carries, so the follower holds 13.9 Ω at worst (ss_hot) where the fixed sink of 46 units gave 4826 Ω at ss_cold_low. The swing detector has a current-mode bandgap on npn13G2 of its own, since the bias cell's taps move with the supply, and its current sets the replica's gate above the tank's common mode. Its NMOS peak detector is compared with a replica a fifth of its width, which cancels most of the rectifier's temperature drift (`doc/failures/swing_detect-threshold-temperature.rst`). The threshold stays within 0.628 to 0.672 V over a common mode of 0.4 to 0.6 V and 2.2 to 2.7 GHz at every corner in scratch runs of its deck.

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
| CHECK (6) | Ip code = round(40.21·N·0.83 / (1.32·difference)), clamped to 10..63; search fails if the mean count misses 64·N by more than 16 | 10 |
| TRACK (7) | closed loop; lock after 1024 cycles without late and inside the vi window, loss after four late cycles, 64 cycles outside the window, or an edge-count drift of two | |

The trim constant carries the ratio of the trim chord of Kvp to its slope at vref. On the extracted bank the mean of the sixteen bands is 0.898 at tt, 0.810 at ss_hot and about 0.91 at ff_cold, and with the tt mean the trim set 2.55 MHz in one band at ss_hot. The constant is therefore 0.83, which moves every corner down by 8%. The trim counts with two DC pump units, but near lock the PFD and pumps deliver more charge per ps of phase error than their DC current. `benches/model/charge.sp` gives 1.18, 1.21 and 1.21 times the DC current for the proportional pump at tt, ss_hot and ff_cold at the skew where the integral pump's charge crosses zero (−0.4, +4.7 and +4.6 ps), and 1.18 to 1.33 times at skews of 0 and +25 ps. The controller therefore divides its target by a second constant, CHARGE_GAIN = 1.32 (`doc/failures/trim-charge-gain.rst`). With the gains at the lock skew the trimmed loop runs at 1.71 to 2.20 MHz with at least 61.2° over the three corners, and with the gains at 0 or +25 ps at 1.67 to 2.34 MHz with at least 61.8° (notes of the model bench in the CI run of commit 4ae6ad0). The constant was set on the tree before the integral pump was balanced, when the lock skew was +17 to +22 ps and the gains 1.24 to 1.31. A write of N, or of the restart bit, runs the sequence again from start-up. The loop closes 61.6 µs after reset at N = 30 in the closed model loop at tt.

`flow/run.sh` (`make flow`, bench `flow` of `signoff/pll.toml`) takes `pll_control` through the kit's stock OpenROAD flow on sg13g2_stdcell and reports on the routed design with the flow's parasitics at the slow and fast Liberty corners, each with a 5% derate (`flow/report.tcl`, read by `wicktail/flow_report.py`). clk is constrained at 12.5 ns and div_clk at 5.5 ns, since the search and trim divide by 16 and band 0 reaches 2.67 GHz at ff_cold. The crossings between the two clocks are bounded by a maximum delay of one div_clk period with no hold check, so the Gray-coded count stays within one code. On a 330 × 330 µm die (108,900 µm², cells 36,299 µm²) it routes with no violation, with 2.74 ns of setup slack (slow corner, the div_clk count) and 0.13 ns of hold slack (fast corner). It draws 2.73 mW at typical with both clocks at 80 MHz and an input activity of 0.1, against the plan's 1 mW (`doc/failures/controller-clock-power.rst`). These come from `signoff sim signoff/pll.toml flow`, which takes 4.0 core-minutes.

The logic bench (`tb/logic_bench.sv`, Verilator, the controller closed around the models with the tt fit in `tests/cases/logic_fit_tt.json`) runs 14 cases, each with its own pass or fail: cold start to lock at N = 30 and 31, a target that no band reaches (search fail, never locked), targets 0.9 and 0.1 of a step above a band, trims at 0.45 and 1.7 times the nominal gain and at 0.25 times (clamp and flag), a 1 MHz offset with vi pinned (never locks), loss after four late cycles, loss on a slipped divider edge, a write of N in lock, writes of N = 15 and 32 (refused), and reset in mid-search. The reset test (`tb/reset_test.sv`, Icarus) counts the output bits that are X or Z in reset and after release, with reg_rdata read at every address.

## Real-number models

One module a file in `model/`, each written as its equations with its parameters from the corner's fit (`fit.svh`, the package `fit_params`, made by `wicktail/fitfile.py` from the model bench's `fit.json`). `tests/test_models.py` checks each against a known answer in Icarus, and the delays in Verilator too.

| Model | Equations | Assertions |
|---|---|---|
| vco_model | f = f_vi(band, vi) + f_vp(band, vp) − f_vp(band, vmid), piecewise linear on the fitted points (seven on each), each half period scheduled from f; swing = fitted code-0 swing × tail_ratio, the tank being current-limited | band X, vp or vi off the table by 20 mV for 1 µs, run while en is low |
| lo_buffer_model | lo_p = inp, lo_n and clk_div inverted, after the fitted delay | inp X |
| mmd_model | one output edge every 16 + p input edges, p taken at the output edge | p or clk X |
| pfd_model | tristate, reset after the fitted reset delay; late set when up or dn stays high longer than the fitted threshold from its own rise, held for the next cycle | inputs X, up and dn both high too long |
| pump_prop_model | vp = vref + I·R + (vp0 − vref − I·R)·exp(−Δt/(R·Cp)), I from the code and the two trim units, current after the fitted enable time; at the second rising edge of a cycle Cp takes (g − 1)·code·I_unit·min(lead, knee) more, with the fitted charge gain g and knee | code X, up and dn both high past the reset delay, both trims held, vp at compliance for 1 µs |
| pump_int_model | dvi/dt = I/Ci, with the charge near lock as pump_prop; force ties vi to a tap with 250 ns | as pump_prop |
| vi_window_model | thresholds at the fitted offsets from vlo and vhi | en X, taps missing |
| bias_model | taps at their fitted values after en, vref settling with and without precharge; tail_ratio lags to the fitted ratio of the code with the bypassed time constant while pre or tail_bypass is high, else the filter's, and is 0 with en low | en or pre X, tail code or bypass X with en high, ratios positive and rising, 0 < fast < slow time constant |
| swing_detect_model | ok = swing > fitted threshold, delayed by the fitted time to a valid ok on both edges, 0 with en low | en X, threshold within 0.5 to 0.8 V, delay positive |

## The lock bench

`benches/lock.sp` runs the whole loop on transistors at tt with trap and 8 ps steps (50 points a VCO cycle). It starts from preset codes on kit tie cells: N = 30, band 8, pump codes 25 and 5, and vi preset to 0.630 V, near where the model bench's tt fit on the extracted bank puts 2.400 GHz in band 8. The reference enters through 50 Ω with 100 ps edges into a kit buffer, and then through a kit multiplexer (sg13g2_mux2_2) into the PFD. The PFD's state nodes are set by `.ic` to the idle state, so vp does not start at the 1.175 V that an operating point with up asserted gave before (`doc/failures/lock-pfd-start.rst`).

The oscillator is started once. While it starts, the multiplexer passes the divider's own output to the PFD, so that each of the divider's early power-up edges meets a reference edge and only resets the PFD. The run pauses every 4 ns until the last two divided edges lie a division period apart, and the 80 MHz train is then placed 0.5 ns after the next one, the select switched to the buffer, and the run resumed to half a cycle after the 61st train edge (about 800 ns in all). The multiplexer's delay is read on the last copied edge, and the path from the buffer through it proved about 31 ps faster, so the first error is −469 ps rather than −500 ps. `wicktail/lock.py` reads the phase error at the PFD inputs for every reference cycle after the select rises (the record's select column). settle_ns is the time from the first train edge after which the error stays within ±30 ps, and hold_error_ps is the largest error over the last 40 reference cycles.

In the CI run of commit 47a40e0 it settles in 200.0 ns with 6.2 ps over the hold window and 8.67 mW, and its ngspice run took 2026 s with KLU, on two cores that ran another bench beside it all the time (2466 s in the CI of 4ae6ad0, 2875 s without KLU in the six-core CI of b8b947a with every core busy, and 2172 s with KLU by hand on one core of a less busy machine). The earlier deck, which ran the start-up three times to place its reference pulses, settled in 221.3 ns with 8.4 ps in 1842 s. The plan allows 2 µs, but a 2 µs run took 50 minutes of CPU, so the run is cut to what its settling and hold window need. Three early runs did not settle (`doc/failures/lock-settling-tail.rst`). The behavioural and mixed runs settle in 625 and 175 ns.

The bench's post script then compares the model with this run (row lock_model_agreement, `wicktail/lock_model.py`). It fits band 8 and the PFD, pumps, bias and divider with the loop bench's block decks in its own folder, reads the band, N, codes and vi preset from the deck, and runs the model from the run's first error and from the drift of the last two divided edges before the train, over the first 40 reference cycles. The multiplexer's copies reach the PFD 116 ps after the divider's edges, so each copied edge gives a dn pulse that the model's copies do not, and the drift that these pulses add (21.0 ps a cycle in the CI run of b8b947a, now that the model's pumps carry the fitted charge gain) is taken out of the drift that the model is given. Given the drift as read, the model missed with 21.1%. With the correction it settles in 200 ns as the transistors do and differs by 2.6% over the 40 cycles in the CI run of b8b947a. The fit, which runs the charge deck as well, and the model take 3.6 CPU-minutes (`doc/failures/lock-model-agreement.rst`).

The ten-cycle deck of the loop bench could not take the same multiplexer. There the copies' lag pumped charge every cycle and moved the drift read before the ten cycles to 11 to 35 ps a cycle, so that deck keeps a behavioural copy (`doc/failures/loop-cycles-start.rst`, `signoff/pending`). In the lock run the 0.5 ns step outweighs that start.

## Faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Slip | Row that catches it |
|---|---|---|
| controller_neighbour_compare | the neighbour count keeps the farther band | logic_failures (11 of 14 cases fail in a copy) |
| bank_bit2_half_caps | the bit 2 capacitors drawn at 4.81 µm instead of 6.8 µm, half their area | lvs of `signoff/vco_bank.toml` (seconds) |
| integrating_cap_one_square | the integrating capacitor placed as one 45.6 µm square where four are needed, so Ci is a quarter of 12.5 pF | integral_capacitance of the loop filter bench (Ci at 1 MHz, 10.625 to 14.375 pF) |
| pump_int_down_bit2_half | the integral pump's bit 2 down source placed with m = 2 instead of 4, so at code 5 it sinks three units and sources five | static_phase_error (91.5 to 119.9 ps over ten samples at tt, CI of 47a40e0) |
| bank_msb_oversized | the bit 3 capacitors placed with ten units instead of eight, in the schematic and in the layout alike, so that DRC and LVS still pass | band_overlap of the model bench (−19.1, −27.0 and −11.0 MHz at tt, ss_hot and ff_cold in the CI of commit 29eee8c) |

The first, third, fourth and fifth are judged in `signoff/pll.toml` and the second in `signoff/vco_bank.toml`. Each fault is aimed at the cheapest row that catches it. The smaller Ci moves the loop zero up fourfold and lowers the phase margin at every corner (47.0, 48.9 and 45.3° at tt, ss_hot and ff_cold from the loop arithmetic of `wicktail/loop.py` on the fits of the 7d4a831 runs), but the loop filter bench reads Ci directly in about a second a corner. The oversized top bit is the fault that only the model's rows see, and it reruns the model bench at three corners, about 37 of the faults' core-minutes. The four faults of `signoff/pll.toml` took 1380 s of wall time on two cores in the CI of 47a40e0.

`bank_bits_swapped.patch`, which swaps bank bits 1 and 2 on the VCO level, stays a listed miss in `signoff/pending`. In a patched copy at tt, before the short VCO table, it gave band_overlap −6.2 MHz and lock_time −1 (a cold start ended in search_fail), and a second model-row fault would add three more model benches while CI is over its 180 core-minutes.

## CPU time

Benches share no results, and every bench simulates what it needs in its own run folder. CI must stay within 180 core-minutes, so that a two-core machine finishes inside 100 of CI's 120 minutes. signoff runs as many benches at once as the cores it may use, so each bench's own pool of ngspice runs is sized from `os.sched_getaffinity` (`blocks.pool_slots`): two runs at once wherever it may use two cores or more. signoff runs a fault's corners one after another, and with a pool of one the oversized top bit's three model benches kept one core of two busy for 39 minutes in the two-core CI of 5071855.

The tree of commit 7595ccb adds nothing to CI. Its rows of the static phase error across the vi window run outside CI, through `make offset_window` (153 searches). That run took 74.5 CPU-minutes and 14.0 minutes of wall time, pinned to six cores (cores 2 to 7, `/usr/bin/time -v`), while a CI run had cores 0 and 1. CI's budget would not hold it. The CI of 7595ccb ran once, in a clean clone with an empty HOME, pinned to cores 0 and 1. Hand runs used cores 2 to 7 for most of its time: `make offset_window`, then scratch runs of the offset deck. It took 248.3 core-minutes and 128.9 minutes (spec 100.6, faults 24.7) and exited 0, with vco_bank SIGNOFF PASS, pll SIGNOFF OPEN and all four faults caught. Every offset figure was the same as in the CI of 47a40e0. So the tree is still over both aims, and over CI's 120 minutes on two cores.

The tree of commit 47a40e0 adds forty offset searches: offset_vhi_ss_hot and offset_vhi_ff_cold take thirty samples each in place of ten (`doc/failures/offset-dump-buffer.rst`). The offset bench now runs 126 searches, 58.5 CPU-minutes in `signoff sim` of the bench with eight runs at a time, and nothing has paid for them. Its CI ran once, in a clean clone with an empty HOME, pinned to cores 0 and 1, while hand runs of the loop, lock, model and offset benches used cores 2 to 7 for its first 45 minutes. It took 248.8 core-minutes and 129.3 minutes (spec 102.3, faults 23.0) and exited 0, with pll SIGNOFF OPEN and all four faults caught, so the tree is still well over both aims, and over CI's 120 minutes on two cores.

The tree of commit 4ae6ad0 cuts two things and adds one. The lock deck and the vi window's and bias decks factor their matrices with KLU. Over its first 40 ns at tt the lock deck's factor and solve took 6.8 against 20.2 s with the same time points. The model bench splits its PFD deck into the aligned cycles on 50 ps steps and a late run on steps of up to 250 ps, which took 97 to 105 against 133 to 139 CPU-seconds a corner with the same fit (`doc/cpu-model-blocks.rst`). The offset bench adds thirty samples at the ends of the vi window (offset_window_mismatch and offset_vhi_ff_cold), about 15 CPU-minutes, which nothing has paid for. trtol = 20 in the VCO table and ten-cycle decks took 13% off each but moved the table by up to 1.3 MHz and the ten cycles' errors by up to 10.7 ps, so it was not kept (`doc/cpu-loop.rst`). Source stepping in place of gmin stepping in the offset deck's operating point doubled the iterations of one sample at ff_cold and moved it by 0.17 ps, and KLU in the swing detector's deck ended one mismatch sample's transient at once, so neither was kept. Its CI ran once, in a clean clone with an empty HOME, pinned to cores 0 and 1, with hand runs of single benches on other cores during about 35 of its minutes. It took 251.1 core-minutes and 128.0 minutes (spec 107.7, faults 19.7), so the tree is well over both aims. It also ended pll SIGNOFF FAIL, because the three flow rows had no value. The unit tests then ran beside the sign-off through `make -j2`, whose jobserver reached the stock flow's own make, and that make stopped on a missing floorplan target. The Makefile runs the unit tests first again, as in every earlier run, and `signoff sim` of the flow then met the three rows, but the whole CI was not run again on that tree.

The tree of commit b8b947a adds two things to CI. The offset bench runs twenty more samples at tt, ten at ff_cold and six nominal runs at the ends of the vi window, about 15.7 CPU-minutes by `/usr/bin/time` of `signoff sim` of the offset bench by hand. The charge deck (`benches/model/charge.sp`) runs in each model bench, each loop bench and the lock bench's fit, ten runs of 42 s on a quiet core and 56 to 59 s in the six-core CI, about 8 CPU-minutes. No saving was found to pay for either. Its CI was run in two clean clones at once, each with an empty HOME: one pinned to cores 2 to 7, which exited 0 with pll SIGNOFF OPEN and all four faults caught, and one pinned to cores 0 and 1 (table below). With every core busy the six-core run took 283.7 core-minutes, and the two-core run shows that the tree is well over 100 minutes on two cores, so a two-core CI machine would run past CI's 120 minutes. `model_bench_cpu` stays in `signoff/pending` with these figures.

Before that, two clean-clone runs of `bash .ci/run` with an empty HOME followed the cuts below. The run of commit d6dd424 was pinned to cores 0 and 1 with nothing else on the machine for its first 70 minutes. It ended SIGNOFF FAIL, because the loop bench stopped in its own fit at ss_hot ("late is never set up to 1e-09 s of phase error", a PFD deck change that put the late run on free steps, taken back in commit 6173466). Its figure therefore leaves out about 9 CPU-minutes of the loop bench at ss_hot and the 4 to 5 that the PFD change saved over the six model benches. The run of commit 6173466, which is the same tree without that change, was pinned to cores 2 to 7 and shared the machine with the two-core run for its first 30 minutes.

| Run | Wall time | CPU (user and system, `/usr/bin/time -v`) | Verdict |
|---|---|---|---|
| commit 7595ccb, two cores (0 and 1), beside hand runs on cores 2 to 7 | 128.9 min (spec 100.6, faults 24.7) | 248.3 core-minutes | vco_bank SIGNOFF PASS, pll SIGNOFF OPEN, four faults caught, exit 0 |
| commit 47a40e0, two cores (0 and 1), beside hand runs on cores 2 to 7 for its first 45 minutes | 129.3 min (spec 102.3, faults 23.0) | 248.8 core-minutes | vco_bank SIGNOFF PASS, pll SIGNOFF OPEN, four faults caught, exit 0 |
| commit 4ae6ad0, two cores (0 and 1) | 128.0 min (spec 107.7, faults 19.7) | 251.1 core-minutes | vco_bank SIGNOFF PASS, pll SIGNOFF FAIL on the three flow rows, four faults caught, exit 2 |
| commit b8b947a, six cores (2 to 7), beside the two-core run | 85.4 min (spec 54.6, faults 25.9) | 283.7 core-minutes | vco_bank SIGNOFF PASS, pll SIGNOFF OPEN, four faults caught, exit 0 |
| commit b8b947a, two cores (0 and 1), beside the six-core run for its first 88 minutes | not finished: the pll configuration's spec phase alone took 119.5 min (7170 s), and it ended about 126 min after the start with the faults still to run | not measured, since the run was stopped with the session | pll spec OPEN, the same rows as the six-core run |
| commit 6173466, six cores (2 to 7) | 68.3 min (faults 21.5) | 204.2 core-minutes | vco_bank SIGNOFF PASS, pll SIGNOFF OPEN, four faults caught, exit 0 |
| commit d6dd424, two cores (0 and 1) | 93.1 min (about 69 before the faults, faults 23.7) | 175.6 core-minutes, to which the loop bench at ss_hot and the PFD deck add about 14 | pll SIGNOFF FAIL, loop at ss_hot |
| commit 29eee8c, six cores (2 to 7) | 66.7 min (spec 42.7, faults 20.5) | 207.5 core-minutes | pll SIGNOFF OPEN |
| commit 29eee8c, two cores (0 and 1) | 109.2 min (spec 82.8, faults 22.9) | 210.1 core-minutes | pll SIGNOFF OPEN |

The two runs of 29eee8c ran at once in two clones. CPU time a run rises when every core is busy (the lock deck's ngspice took 2208 s in the six-core run of 29eee8c and 1965 s in the two-core run of d6dd424, on the same deck), so only runs on a quiet machine compare. The six-core run keeps six ngspice runs going on six cores, and its 204.2 core-minutes are not the two-core figure. The aim of 180 core-minutes and 100 minutes on two cores is not shown met: the two-core run of d6dd424 took 175.6 core-minutes in 93.1 minutes with one loop corner missing, and the same run with that corner and the PFD deck as it stands comes to about 190 core-minutes by the figures below. `model_bench_cpu` stays in `signoff/pending`.

| Part of CI | Budget | Measured | From |
|---|---|---|---|
| build and unit tests | 6 min | unit tests 3.5 min (531 tests) | CI of 47a40e0, two cores |
| vco_bank configuration | 1 min | under 1 min of wall time | CI of 47a40e0, two cores |
| lock, tt | 38 min | 39.4 min (ngspice 36.2 with KLU, the fit and model 3.2) | `signoff sim` of lock at tt on f8fa797, one core beside other runs |
| model, a corner | 9 min | 11.9 min at tt on 04e216e, 11.1 min with the PFD split and KLU (f8fa797), 9.6 min at ss_hot on cadc3f5 | `signoff sim -j 1` by hand, beside other runs |
| loop, a corner | 14 min | 16.9 min at tt on 04e216e; 15.4 / 12.9 / 17.2 min at tt / ss_hot / ff_cold on cadc3f5 | `signoff sim` by hand, `cpu_s` |
| every other bench together, a corner | 6 min | 26.3 min at tt on 04e216e, 15.2 of them the offset bench; the offset bench now takes 58.5 CPU-minutes over its three corners (126 searches, eight at a time, 47a40e0) | `signoff sim -j 1` of each bench by hand, seven at a time |
| logic, reset, flow | 3 min | all three passed | CI of 47a40e0, two cores |
| faults | 45 min | 23.0 min of wall time on two cores, four faults caught | CI of 47a40e0, two cores |

The cuts since 29eee8c were each measured by hand against the deck they replace, at the corners named in their notes, with every row's figure within 1% of its value or a tenth of its distance to the nearest limit and every fitted value the same:

- Model bench: the pump deck's enable run ends at 3 µs instead of 12, and the swing detector's deck, which it runs once a corner, is shorter (below). A split of the PFD deck into a 50 ps timing run and a late run on free steps took the PFD decks from 104 to 123 s to 62 to 67 s a corner with the same fits, but the loop bench's fit lost the late flag at 1 ns at ss_hot in the CI of d6dd424, so it was taken back (`doc/cpu-model-blocks.rst`).
- Noise budget: the noise decks solve no separate operating point, the loop deck switches its pumps by alter and takes ngspice's own operating-point search, and the kicked ISF run ends one cycle after its last reading, 7 to 12% less CPU with the same figures (`doc/cpu-noise.rst`).
- Loop bench: the settling deck's first pass is 5 ns and its reference is altered without a second parse, and the scan's first plateau is 25 ns, about 2% (`doc/cpu-loop.rst`).
- PFD and pump benches: every deck skips the plain Newton step that never converges before gmin stepping, the PFD bench uses KLU, pump trim alters its sources without a reset, and the offset search takes steps of up to 400 ps, about 15% (`doc/cpu-pfd-pump-benches.rst`).
- Oscillator benches: the spur bench's VCO run has a 1 ns delay section, and the swing detector's bisection steps at up to 40 ps with alter in place of two resets and 60 ns windows, 18% for the four benches. A shorter start-up deck was not adopted, since it read the tank before it settled (`doc/cpu-oscillator-benches.rst`).

What is left is device evaluation at the step sizes that the figures need. The VCO table run (3.6 to 4.9 CPU-minutes a corner) is half of the model bench, which counts six times with its fault, and the ten transistor cycles (6.6 to 7.8) and the settling run are most of the loop bench. Each of these was looked at again and no cut kept its figures (the notes above).

## Running it

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`. Both install the Python packages they need and build the netlists from the schematics first.

```
make lock     # the main job: the whole loop on transistors at tt (about 30 minutes)
make test     # unit tests, then signoff run of signoff/vco_bank.toml and signoff/pll.toml, whole, then the pending list
```

`make crossings` runs the shortest bench of each block at four corners beyond CI's three (ss, −40 °C and 1.14 V; ff, 125 °C and 1.14 V; typical transistors with wcs and with bcs passives) through `signoff sim` on `crossings/pll.toml` and `crossings/vco_bank.toml`, which add those corners to the sign-off configurations, and writes `build/crossings/results.md`. The results of its last run, misses included, are in `doc/crossings.rst` (74.6 minutes of CPU and 50.2 minutes of wall time on two cores, on the tree of commit a7ebd75). `make offset_window` runs the offset bench over the whole vi window, nominal and with thirty samples at the extremes, through `signoff run signoff/offset_window.toml` (74.5 CPU-minutes; see note 4 under the specification rows). `make layout` draws the bank's GDS and `make extracted` extracts it and joins its fingers. `make staircase` runs the model bench's full 13-point VCO staircase at every corner into `build/staircase/`, the reference for the short table. `make model`, `make loop` and `make noise` run the model bench, the loop bench and the noise budget by hand at every corner, each corner in its own folder under `build/`. `make logic` runs the logic bench and the reset test. `make dev` runs the development benches of every cell at tt, and `scripts/run_bench benches/dev/NAME.sp CORNER` runs one at tt, ss_hot or ff_cold. `make plots PLOT_RUN='CI of 1234abc'` redraws `doc/img/lock_transient.png` from the last lock run and `doc/img/bank_layout.png` from the GDS (`scripts/plot_layout.py`, with the klayout module and matplotlib of the project's Python), with PLOT_RUN naming the run by commit in both titles. `scripts/plot_tuning.py` and `scripts/plot_noise.py` draw the tuning curves and the phase noise by source from the fit and budget files of a run.

The project needs `signoff`, the sign-off command that CI runs (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which `make test` prints. The project also needs ngspice, xschem, Magic, Icarus Verilog, Verilator and the IHP SG13G2 kit, and Python 3 with numpy, scipy, pytest, matplotlib and klayout.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | hand-written levels above them and the coil model |
| `layout/` | the bank's Magic script and the marker step for its GDS |
| `rtl/` | the controller |
| `model/` | real-number models of the analog blocks |
| `tb/` | the closed model loop, the logic bench, the reset test and the model's step response |
| `benches/` | sign-off decks, with the model bench's block decks in `model/`, the loop bench's in `loop/` and the noise budget's in `noise/` |
| `benches/dev/` | development benches, one per cell, and the mixed loop deck |
| `wicktail/` | measurements, fit, loop arithmetic and noise budget in Python |
| `signoff/` | sign-off configurations (the loop and the drawn bank), the locked limits and the pending list |
| `doc/` | datasheet, design review, design failure notes and plots |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the faults in `tests/faults/` |
