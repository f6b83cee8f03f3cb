# RSC-LPF delta-sigma modulator

A second-order, single-bit continuous-time delta-sigma modulator for a radio's baseband receive channel on IHP SG13G2, with sg13_lv devices from 1.08 to 1.32 V and -40 to 85 C. It digitises a 2 MHz band at 256 MS/s (OSR 64), with a full scale of ±0.6 V differential set by the reference (VREFP - VREFN).

Its front end is a combined RC and switched-capacitor low-pass filter (RSC-LPF). The input reaches the summing node eps through 20 kohm rppd resistors, and the 1-bit feedback reaches it through a 0.195 pF switched MIM capacitor C1, so Rin·C1 = Ts. CP and the integrator's input put about 16.7 pF on each eps, which places the pole there, (1/Rin + (C1 + C_T)·fs)/(2π·CP), at 1 MHz. C_T is the top plate's own capacitance, reset with C1 and shared with eps each clock. A three-bit code TRIM scales C1, CP and the integrator's capacitor C_I together by (13 + TRIM)/16, so that the chip's RC calibration can hold Rin·C1·fs within ±3.7% of 1 and the pole within 2% of 1 MHz over the spread of rppd and MIM. Because eps only takes a small charge step each clock, no amplifier has to settle the feedback, and the feedback charge does not depend on clock jitter. A Gm-C integrator with a resistor R_E in series with its capacitor forms the second pole and compensates the loop delay, and a StrongARM latch with an SR latch quantizes.

```
            Rin 10k     5k       5k       eps
INP ──50Ω──/\/\──┬──/\/\──┬──/\/\──┬───────┬──────► gmc_integrator ──► quantizer ────┬──► BIT
                 │        │        │       │         R_E + C_I           StrongARM   │
             TEST: both taps      ═╧═ CP  ═╧═ C1     CMFB, bias          SR latch    │
             shorted to VCM       VSS      │                                 ▲       │
                                           φ1: both plates to VCM            │ CLKQ  │
                                           φ2: to eps, bottom plate to       │       │
                                               VREFN (BIT = 1) or VREFP      │       │
CLK ──50Ω──► clock_gen ── φ1, φ2, SELP = φ2·BIT, SELN = φ2·BITB, CLKQ ───────┴───────┘
```

The negative side is the mirror image, with the references crossed.

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, on the kit's sg13_lv MOS, rppd resistors and cap_cmim capacitors. The front end (rsc_lpf) and the integrator (gmc_integrator) are drawn by KLayout scripts in `layout/` from the kit's PCells, and every bench simulates them from their extracted layouts. The quantizer and the clock generator stay schematics with estimated wire loads. The top level `modulator` only wires the four blocks.

The self-test logic (`rtl/self_test.sv`, synthesisable SystemVerilog) counts the ones of BIT with the inputs shorted to VCM and raises PASS for a count within 2048 ± 128. It is taken through the kit's stock OpenROAD flow by `flow/run.sh`, and it is not part of the transistor-level macro, since it is held clear during conversion (`doc/failures.md` gives the cost that ruled it out of the transistor decks). The real-number model (`model/modulator_model.sv`) has the modulator's ports, PASS included, and takes its parameters from block simulations at each corner (`benches/model_params.py`), among them the integrator's output current against eps and against its output voltage from a DC sweep. It steps its state equations at Ts/64, landing on every clock event, and gives the same bits in Verilator, which the model bench uses, and in Icarus, which runs it with the self-test logic. The model tests' typical parameters (`tests/cases/model_params_typical.txt`) are written by `make typical-params`. The datasheet is `doc/datasheet.md`.

| drawn block | area | layout |
|---|---|---|
| rsc_lpf | 36883 um² | `doc/rsc_lpf_layout.png` |
| gmc_integrator | 39308 um² | `doc/gmc_integrator_layout.png` |

| port | direction | description |
|---|---|---|
| INP, INN | analog in | differential input, common mode 0.35 V |
| VREFP, VREFN, VCM | analog in | reference, 0.65, 0.05 and 0.35 V |
| CLK | in | 256 MHz clock, 0 to VDD |
| TEST | in | self-test mode, active high; shorts both taps of each Rin to VCM |
| TRIM0, TRIM1, TRIM2 | in, static | RC trim code, 3 nominal; set from the chip's RC calibration (0 with slow passives, 6 with fast) |
| BIT | out | bitstream, 1 when the input is positive; register it on the rising edge of CLK |
| PASS | out | self-test result from the self-test logic, low until its count is complete |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the clean-clone CI run on commit 27d78dc (2026-12-23): `.ci/run` in a fresh clone with an empty HOME and nothing beside it, which runs `make test` and so `signoff run` on every configuration, took 34 minutes on 8 cores and exited 0. The front end and the integrator were simulated from their extracted layouts (`make extracted`), and the quantizer and the clock generator from their schematics with estimated wire loads. Because every transistor bench includes at least one schematic block, signoff labels each row "met on the schematic"; the source column below says which blocks were drawn. Model rows use the real-number model with parameters that its bench extracted at the same corner from the same netlists. The corners are tt (1.2 V, 27 C, TRIM = 3), slow (ss, wcs passives, 1.08 V, -40 C, TRIM = 0) and fast (ff, bcs passives, 1.32 V, 85 C, TRIM = 7 for the transistor benches); the model bench picks its own code from the simulated Rin·C1 as the chip's calibration would (3, 0 and 6). The noise row is judged at 85 C at each corner.

| figure | bench | source | tt | slow | fast | limit |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 65536 points, three noise seeds pooled (dB) | model | model, extracted core | 66.57 | 67.51 | 65.92 | at least 66 (**not met** at fast) |
| same, slow passives and transistors at 85 C (dB) | model | model, extracted core | | 66.31 | | at least 66 |
| alias rejection, tone at fs + 1 MHz (dB) | model | model, extracted core | 51.60 | 53.49 | 50.65 | at least 44 (stretch 47) |
| SNDR loss at 10 ps rms clock jitter (dB) | model | model, extracted core | -0.16 | 0.43 | 0.17 | at most 1 (stretch) |
| self-test count move for 5 mV of offset, against 4096·5·Vos/1.2 V | model | model, extracted core | 1.066 | 1.066 | 1.078 | 0.9 to 1.1 |
| ones density error, model against transistors, DC 0 / +0.25 / -0.25 of full scale | agree | model and extracted core | 0 / 0 / 0 | 0.005 / 0.005 / 0 | 0 / 0 / 0.005 | at most 0.02 |
| self-test ones counted, 16 mismatch samples | selftest | model and logic | 2038 to 2054 | | | 1920 to 2176 |
| SINAD, -6 dBFS sine at 1 MHz, BIT read at the rising edge of CLK (dB) | loop | extracted core | 54.67 | 53.43 | 54.09 | at least 40 |
| decisions that settled after the falling edge of CLK, of 799 | loop | extracted core | 0 | 1 | 0 | printed only, no row |
| peak residue at eps (mV) | loop | extracted core | 14.39 | 13.24 | 17.85 | at most 80 |
| power, supply and reference (mW) | loop | extracted core | 0.861 | | | at most 1.5, at tt |
| ones density, DC input of +0.25 of full scale | loop_dc | extracted core | 0.623 | 0.628 | 0.618 | 0.605 to 0.645 |
| C1 plates against their references at the end of φ2, BIT = 1 / BIT = 0 (mV) | loop | extracted core | 0.053 / 0.052 | 0.883 / 0.833 | 0.048 / 0.048 | at most 3 |
| margin from BIT settled to φ2 rising (ns) | loop | extracted core | 1.503 | 0.740 | 1.682 | at least 0.3 |
| lowest voltage on a trim unit's plate (V) | loop | extracted core | 0.251 | 0.275 | 0.242 | at least -0.3 |
| quantizer decision, 1 mV (ns) | quantizer | schematic | 0.394 | 0.795 | 0.257 | at most 0.8 |
| CMFB phase margin (deg) | cmfb | extracted integrator | 74.2 | 76.8 | 61.7 | at least 50 |
| integrator DC gain, quantizer load in place (dB) | cmfb | extracted integrator | 60.64 | 62.64 | 52.34 | at least 50 (project row) |
| in-band input noise at 85 C (uVrms, estimate) | noise | extracted core | 67.09 | 69.74 | 64.63 | at most 70 |
| φ2 path resistance at the corner's code (ohm) | noise | extracted front end | 452 | 866 | 315 | at most 890 |
| Rin·C1·fs at the corner's code | noise | extracted front end | 0.999 | 0.966 | 1.031 | 0.96 to 1.04 |
| C1 between its plates at code 3 (fF) | noise | extracted front end | 195.06 | | | 185.25 to 204.75, at tt |
| integrator output load (fF) | noise | extracted integrator | 167.1 | 160.1 | 178.0 | at most 185 (C_I/18) |
| largest C1 step error over the eight codes (fF) | c1_codes | extracted front end | 0.13 | 1.14 | 1.26 | at most 2 |
| bias settling after the supply ramp (us) | startup | extracted integrator | 0 | 0 | 0 | at most 5 |
| non-overlap gap (ps) | clocks | schematic | 227 | 363 | 159 | at least 80 |
| narrowest φ2 (ns) | clocks | schematic | 1.725 | 1.593 | 1.795 | at least 1.5 |
| integrator offset, largest of 16 mismatch samples (mV) | offset | extracted integrator | 0.51 | | | at most 5, at tt |

The self-test logic's own rows run once, with no analog corner: its Icarus testbench made 78 checks with no failure (logic bench), and the stock OpenROAD flow routed it with no route or antenna violation and worst slacks of 0.362 ns setup and 0.247 ns hold at the slow corner, and 0.336 and 0.093 ns at the fast corner, with a 5% derate (flow bench).

The SNDR row misses 66 dB only at fast, by 0.08 dB. Without thermal noise the model reads 68.28 dB there (a single run by hand on this run's parameters), so the quantization floor and the thermal noise share the shortfall. The gain-boosted integrator raised the DC gain at fast from 45.0 to 52.3 dB, which moved the fast figure from 65.28 to 65.92 dB and brought tt and slow passives at 85 C over the line. `doc/failures.md` records the five attempts, and `signoff/pending` lists the row. The jitter loss lies within the scatter of the three-seed estimate, so it reads slightly negative at tt. The loop bench reads BIT at the rising edge of CLK that closes each cycle, where it equals the bit fed back; at slow one decision in 799 settled after the falling edge (`doc/failures.md`, Late decisions at the slow corner). The quantizer's offset is printed by the offset bench for the model and judged by no row: over the same 16 samples it lies between -14.9 and 11.7 mV. The noise figure is an estimate: .noise of the front end and integrator, with each switched capacitor replaced by a noiseless equivalent resistor, plus the computed sampling term 4kT·Rin²·(C1 + C_T)·fs of each side, where C_T is the top plate's own capacitance read by the same bench. The crossed corners are recorded in `doc/crossings.md`, and the datasheet (`doc/datasheet.md`) gives the same figures for the engineer who places the IP.

With the trim, a -6 dBFS sine reads 0.472 of full scale at tt, 0.493 at slow and 0.455 at fast in the loop bench of the same run.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff extract` runs Magic and Netgen to extract the drawn blocks. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is the list of what is not met or not built. The Python packages are in `requirements.txt`.

## Use

| command | what it does |
|---|---|
| `make` | runs the loop bench at typical: the whole circuit converting a -6 dBFS sine, printing SINAD, residue and power |
| `make BENCH CORNER=slow` | runs one bench (loop, loop_dc, quantizer, clocks, cmfb, noise, startup, c1_codes, offset, model, agree, selftest, logic, flow) at one corner |
| `make layout` | draws rsc_lpf and gmc_integrator into `build/gds/` |
| `make extracted` | extracts both drawn blocks and merges their identical fingers into `build/merged/`, the netlists that the benches simulate |
| `make curves` | draws the datasheet's curves (`doc/*.png`) from the model parameters of the last sign-off run |
| `make crossings` | runs the block benches once at four crossed corners, outside sign-off (`doc/crossings.md`) |
| `make typical-params` | rewrites the model tests' typical parameters from the tt block simulations |
| `make test` | runs the unit tests, draws and extracts the core, and runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The loop bench takes about 12 minutes a corner on the extracted core and the loop_dc bench about 4, and a whole `signoff run signoff/modulator.toml` about 40 minutes on 8 cores, since the corners and the 16 mismatch samples of the offset and self-test benches run side by side, and the faults rerun their rows at every corner.

## Continuous integration

`.ci/run` installs what it uses, checks that the machine's tools are there, and runs `make test`. It passes with an empty HOME in a clone with nothing beside it. The run named above is the last one: it printed SIGNOFF PASS for rsc_lpf and gmc_integrator and SIGNOFF OPEN for the modulator, whose open items are the SNDR rows, the R_E fault's entry on the SNDR row and the schematic-only CMFB fault, all listed in `signoff/pending`.

