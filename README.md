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
| gmc_integrator | 39514 um² | `doc/gmc_integrator_layout.png` |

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

Every figure below comes from the clean-clone CI run on commit e80d3ac (2026-12-25): `.ci/run` in a fresh clone with an empty HOME and the shared lock beside it, which runs `make test` and so `signoff run` on every configuration. The front end and the integrator were simulated from their extracted layouts (`make extracted`), and the quantizer and the clock generator from their schematics with estimated wire loads. Because every transistor bench includes at least one schematic block, signoff labels each row "met on the schematic"; the source column below says which blocks were drawn. Model rows use the real-number model with parameters that its bench extracted at the same corner from the same netlists, and each SNDR pools 12 fixed noise seeds of 65536 points. The corners are tt (1.2 V, 27 C, TRIM = 3), slow (ss, wcs passives, 1.08 V, -40 C, TRIM = 0) and fast (ff, bcs passives, 1.32 V, 85 C, TRIM = 6). The noise rows are judged at 85 C at each corner.

| figure | bench | source | tt | slow | fast | limit |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS, 12 seeds pooled (dB) | model | model, extracted core | 67.19 | 67.29 | 66.61 | at least 66 |
| lowest to highest seed (dB) | model | model, extracted core | 66.68 to 68.00 | 66.87 to 67.89 | 65.84 to 67.09 | printed only |
| same, at 85 C (dB) | model | model, extracted core | 66.77 | 66.69 | | at least 66 (project rows at tt and slow) |
| alias rejection, tone at fs + 1 MHz (dB) | model | model, extracted core | 53.58 | 53.80 | 53.85 | at least 44 (stretch 47) |
| SNDR loss at 10 ps rms clock jitter (dB) | model | model, extracted core | 0.07 | 0.14 | -0.18 | at most 1 (stretch) |
| self-test count move for 5 mV of offset, against 4096·5·Vos/1.2 V | model | model, extracted core | 1.008 | 1.031 | 1.031 | 0.9 to 1.1 |
| ones density error, model against transistors, DC 0 / +0.25 / -0.25 of full scale | agree | model and extracted core | 0 / 0 / 0 | 0 / 0.005 / 0 | 0 / 0.005 / 0.005 | at most 0.02 |
| self-test ones counted, 16 mismatch samples | selftest | model and logic | 2039 to 2056 | | | 1920 to 2176 |
| SINAD, -6 dBFS sine at 1 MHz, BIT read at the rising edge of CLK (dB) | loop | extracted core | 53.84 | 52.43 | 54.39 | at least 40 |
| peak residue at eps (mV) | loop | extracted core | 14.66 | 14.41 | 13.56 | at most 80 |
| power, supply and reference (mW) | loop | extracted core | 0.886 | | | at most 1.5, at tt |
| ones density, DC input of +0.25 of full scale | loop_dc | extracted core | 0.623 | 0.628 | 0.628 | 0.605 to 0.645 |
| C1 plates against their references at the end of φ2, BIT = 1 / BIT = 0 (mV) | loop | extracted core | 0.231 / 0.230 | 1.078 / 1.071 | 0.020 / 0.020 | at most 3 |
| margin from BIT settled to φ2 rising (ns) | loop | extracted core | 1.490 | 0.881 | 1.673 | at least 0.3 |
| lowest voltage on a trim unit's plate (V) | loop | extracted core | 0.110 | 0.119 | 0.146 | at least -0.3 |
| quantizer decision, 1 mV (ns) | quantizer | schematic | 0.394 | 0.795 | 0.257 | at most 0.8 |
| CMFB phase margin (deg) | cmfb | extracted integrator | 74.2 | 76.9 | 60.3 | at least 50 |
| integrator DC gain at balance (dB) | cmfb | extracted integrator | 60.64 | 62.64 | 52.34 | at least 50 (project row) |
| integrator DC gain at ±0.15 V of differential output (dB) | cmfb | extracted integrator | 59.55 | 62.39 | 47.11 | at least 50 (project row, **not met** at fast) |
| worst integrator device into saturation at the swing ends (mV) | cmfb | extracted integrator | -36.2 | -26.0 | -93.9 | at least 25 (project row, **not met**) |
| in-band input noise at 85 C (uVrms, estimate) | noise | extracted core | 64.52 | 66.72 | 61.15 | at most 70, project row at most 67 |
| its split at 85 C: Rin / C1 sampling / C_T sampling / integrator (uVrms) | noise | extracted core | 41.4 / 40.3 / 15.1 / 24.2 | 43.5 / 41.8 / 14.4 / 24.6 | 39.2 / 37.7 / 14.5 / 23.8 | integrator at most 20 (project row, **not met**) |
| largest C_T over the eight codes (fF) | noise | extracted front end | 31.4 | 27.2 | 32.2 | at most 35 |
| pole at eps at the corner's code (MHz) | noise | extracted core | 1.002 | 0.988 | 1.014 | 0.9 to 1.1 |
| φ2 path resistance at the corner's code (ohm) | noise | extracted front end | 334 | 684 | 262 | at most 890 |
| Rin·C1·fs at the corner's code | noise | extracted front end | 1.005 | 0.975 | 0.985 | 0.96 to 1.04 |
| C1 between its plates at code 3 (fF) | noise | extracted front end | 196.33 | | | 185.25 to 204.75, at tt |
| integrator output load (fF) | noise | extracted integrator | 167.1 | 160.0 | 178.1 | at most 185 (C_I/18) |
| largest C1 step error against the corner's mean step (fF) | c1_codes | extracted front end | 0.18 | 0.52 | 0.16 | at most 2 |
| bias settling after the supply ramp (us) | startup | extracted integrator | 0 | 0 | 0 | at most 5 |
| non-overlap gap (ps) | clocks | schematic | 220 | 353 | 153 | at least 80 |
| narrowest φ2 (ns) | clocks | schematic | 1.721 | 1.592 | 1.790 | at least 1.5 |
| integrator offset, largest of 16 mismatch samples (mV) | offset | extracted integrator | 0.51 | | | at most 5, at tt |

The self-test logic's own rows run once, with no analog corner: its Icarus testbench made 78 checks with no failure (logic bench), and the stock OpenROAD flow routed it with no route or antenna violation and worst slacks of 0.362 ns setup and 0.247 ns hold at the slow corner, and 0.336 and 0.093 ns at the fast corner, with a 5% derate (flow bench).

The SNDR row is met at every corner with at least 0.6 dB to spare, after C_T was cut from 52 to 82 fF to at most 32 fF and CP was trimmed with the code, which holds the pole at eps within 1.5% of 1 MHz. Three project rows on the integrator stay open, each with its attempts in `doc/failures.md`. With the outputs at 0.35 V, neither side of an output has room at 85 C for two devices each 25 mV into saturation at the ends of ±75 mV, so the saturation row is missed at every corner and the gain at the swing ends at fast. The integrator's share of the noise is about 24 uV against 20 uV, because its input pair alone gives 20 to 26 uV at the gm that the loop needs. The SNDR entry of the R_E fault is listed as well, because the fault's model runs stop at slow and at fast, while its CMFB entry catches the same patch at every corner. `signoff/pending` lists all four. The noise figure is an estimate: .noise of the front end and integrator, with each switched capacitor replaced by a noiseless equivalent resistor, plus the computed sampling terms 4kT·Rin²·C1·fs and 4kT·Rin²·C_T·fs of each side. The crossed corners are recorded in `doc/crossings.md`, and the datasheet (`doc/datasheet.md`) gives the same figures for the engineer who places the IP.

With the trim, a -6 dBFS sine reads 0.470 of full scale at tt, 0.496 at slow and 0.478 at fast in the loop bench of the same run, before the band-limit filter's gain at the tone is divided out.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff extract` runs Magic and Netgen to extract the drawn blocks. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is the list of what is not met or not built. The Python packages are in `requirements.txt`.

## Use

| command | what it does |
|---|---|
| `make` | draws and extracts the core if `build/` does not hold it yet (about 3 minutes), then runs the loop bench at typical: the whole circuit converting a -6 dBFS sine, printing SINAD, residue and power (about 12 minutes) |
| `make BENCH CORNER=slow` | runs one bench, after the extraction if needed (loop, loop_dc, quantizer, clocks, cmfb, noise, startup, c1_codes, offset, model, agree, selftest, logic, flow) at one corner |
| `make layout` | draws rsc_lpf and gmc_integrator into `build/gds/` |
| `make extracted` | extracts both drawn blocks and merges their identical fingers into `build/merged/`, the netlists that the benches simulate |
| `make curves` | draws the datasheet's curves (`doc/*.png`) from the model parameters of the last sign-off run |
| `make crossings` | runs the block benches once at four crossed corners, outside sign-off (`doc/crossings.md`) |
| `make typical-params` | rewrites the model tests' typical parameters from the tt block simulations |
| `make test` | runs the unit tests, draws and extracts the core, and runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The loop bench takes about 12 minutes a corner on the extracted core and the loop_dc bench about 4, and a whole `signoff run signoff/modulator.toml` about 40 minutes on 8 cores, since the corners and the 16 mismatch samples of the offset and self-test benches run side by side, and the faults rerun their rows at every corner.

## Continuous integration

`.ci/run` installs what it uses, checks that the machine's tools are there, and runs `make test`. It passes with an empty HOME in a clone with nothing beside it but the shared lock. The run named above printed SIGNOFF PASS for rsc_lpf and gmc_integrator and SIGNOFF OPEN for the modulator, whose open items are the integrator's saturation, swing-gain and noise rows and the R_E fault's SNDR entry, all listed in `signoff/pending` with the two listed misses of the model's step tests. It took 38 minutes on 8 cores: 4 minutes of unit tests, 1.5 minutes to draw and extract the core, 1.5 minutes of the integrator's own spec rows, 29 minutes of the modulator's spec rows, where the loop bench's three corners (about 17 minutes each, side by side) take the longest, and 3.5 minutes of its faults. The commit after it changes only the documents and the reasons in `signoff/pending`.
