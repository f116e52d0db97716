# wicktail-lo

wicktail-lo is an integer-N charge-pump synthesizer IP in IHP SG13G2. It makes the 2.40 and 2.48 GHz local oscillator of a 2.4 GHz transceiver from an 80 MHz reference (N = 30 or 31), from 1.2 V ±5% over −40 to 125 °C. Its oscillator is a complementary LC VCO with a 2f0 tail noise filter, after Gil et al., "A −119.2 dBc/Hz at 1 MHz, 1.5 mW, Fully Integrated, 2.5-GHz, CMOS VCO Using Helical Inductors" (Section II), carried into this kit at 1.2 V. The loop is a type-II dual-path design: a proportional pump drives one varactor pair through R ∥ Cp, and an integral pump charges Ci, which drives a second pair.

This is the first cut. Every analog block is a transistor-level schematic that works at the typical corner, and the whole loop locks on transistors at tt. The controller, the real-number models, the noise budget, the bank layout and the corner runs are not built yet; they stand in `signoff/pending`.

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

RESULTS_TABLE

## Running it

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`. Both install the Python packages they need and build the netlists from the schematics first.

```
make lock     # the main job: the whole loop on transistors at tt (about LOCK_MINUTES minutes)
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
