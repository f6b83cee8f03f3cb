# RSC-LPF delta-sigma modulator

The modulator is a second-order, single-bit continuous-time delta-sigma modulator for the baseband receive channel of a radio on IHP SG13G2. It digitises a 2 MHz band at 256 MS/s (OSR 64) into a bitstream, with a full scale of ±0.6 V differential set by the reference (VREFP − VREFN). It runs on sg13_lv devices from 1.08 to 1.32 V and from −40 to 85 °C.

Its front end is a combined RC and switched-capacitor low-pass filter (RSC-LPF). The input reaches the summing node eps through 20 kΩ rppd resistors, and the 1-bit feedback reaches it as a charge from a switched MIM capacitor C1 with Rin·C1 = Ts. About 16.7 pF on each eps places the filter's pole at 1 MHz, so the feedback leaves only a small step at eps each clock, the input is filtered before it is sampled, and the feedback charge does not depend on clock jitter. A Gm-C integrator with a resistor R_E in series with its capacitor C_I forms the second pole and compensates the loop delay, and a StrongARM latch with an SR latch quantizes at the rising edge of an internal clock CLKQ.

```
            Rin 10k     5k       5k       eps
INP ──50Ω──/\/\──┬──/\/\──┬──/\/\──┬───────┬──────► gmc_integrator ──► quantizer ────┬──► BIT
                 │        │        │       │         R_E + C_I           StrongARM   │
             TEST: both taps      ═╧═ CP  ═╧═ C1     CMFB, bias          SR latch    │
             shorted to VCM       VSS      │                                 ▲       │
                                           φ1: both plates to VCM            │ CLKQ  │
                                           φ2: to eps, bottom plate to       │       ├──► self_test ──► PASS
                                               VREFN (BIT = 1) or VREFP      │       │    (logic)
CLK ──50Ω──► clock_gen ── φ1, φ2, SELP = φ2·BIT, SELN = φ2·BITB, CLKQ ───────┴───────┘
```

The negative side is the mirror image, with the references crossed. The IP is delivered as an analog macro (`spice/modulator.spice`, with the front end and the integrator drawn in `layout/`), the self-test logic as synthesisable SystemVerilog (`rtl/self_test.sv`, taken through the kit's stock OpenROAD flow by `flow/run.sh`), and a real-number SystemVerilog model of both together (`model/modulator_model.sv`) for the chip's own simulations.

## Pins

| pin | direction | description |
|---|---|---|
| INP, INN | analog in | differential input, common mode 0.35 V, ±0.6 V differential full scale |
| VREFP, VREFN, VCM | analog in | reference, 0.65, 0.05 and 0.35 V |
| CLK | in | 256 MHz clock, 0 to VDD |
| TRIM0, TRIM1, TRIM2 | in, static | RC trim code, 0 to 7, 3 nominal; C1, CP and C_I scale together by (13 + TRIM)/16 |
| TEST | in | self-test mode, active high; shorts both taps of each Rin to VCM; must be low at power-up, and low clears the self-test logic |
| BIT | out | bitstream, 1 when the input is positive; valid from 1.6 ns after the rising edge of CLK until the next rising edge, for at least 1 mV at the quantizer; a route that loads it beyond Operating conditions needs a buffer placed beside the macro |
| PASS | out | self-test result from the self-test logic; low until its count is complete |
| VDD, VSS | supply | 1.08 to 1.32 V |

BIT changes once each clock, after CLKQ. Register it on the rising edge of CLK that closes its cycle, because there it always equals the bit that the loop fed back. A quantizer input of a few microvolts regenerates slowly, and at the slow corner such a decision can settle after the falling edge of CLK but before φ2, so the feedback uses it and a reader on the falling edge misses it. The loop bench's sine run at slow had one such decision in 800 clocks (clean-clone CI run on commit 91377d1), and read on the falling edge that single bit cost 22 dB of SINAD. The self-test logic counts on the falling edge, where a late decision moves the count by one. The self-test logic also has DONE, which rises when the count is complete, and ONES[12:0], the count itself, for a tester that reads more than PASS.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 85 | °C |
| clock frequency | | 256 | | MHz |
| clock edges (10 to 90%) | | 100 | | ps |
| input and clock source impedance | | 50 | | Ω |
| input common mode (VCM) | | 0.35 | | V |
| load on BIT outside the macro, for which the quantizer's figures hold (the quantizer bench's load) | | | two inverter inputs (PMOS 2 µm, NMOS 1 µm, L 0.13 µm) and 20 fF of wiring | |
| signal band | | 2 | | MHz |
| clock jitter for at most 1 dB SNDR loss (model) | | | 10 | ps rms |

## Setting TRIM

Rin is an rppd resistor and C1 a MIM capacitor, and each spreads by about ±10% over the process. The chip's RC calibration measures the same resistor and capacitor types and sets TRIM to the code whose Rin·C1·fs is nearest to 1. The code scales C1, CP and C_I together, so it also holds the pole at eps, gm·Ts/C_I and R_E·C_I, because the integrator's bias makes gm track 1/R. Leave TRIM static while the modulator runs.

| passives | code that calibration picks (model bench, CI run on commit e80d3ac) | Rin·C1·fs at that code |
|---|---|---|
| typical | 3 | 1.006 |
| slow (rppd and MIM high) | 0 | 0.974 |
| fast (rppd and MIM low) | 6 | 0.985 |

The transistor benches of each corner run at the same code. Every code leaves Rin·C1·fs within ±3.7% of 1.

## Self-test

The production tester checks the modulator without a signal source. The procedure is:

1. Set TRIM to the calibrated code and hold it there. The count's gain to the integrator's offset holds only at that code.
2. Raise TEST. The front end shorts both taps of each Rin to VCM, and the self-test logic leaves reset through a two-flop synchroniser.
3. Wait 2 + 2048 + 4096 + 2 clocks (24.0 µs at 256 MHz). The logic waits 2048 clocks for start-up and settling, then counts the ones of BIT over 4096 clocks at the falling edge of CLK, and then raises DONE.
4. Read PASS. It is high when the count lies within 2048 ± 128 (1920 to 2176).
5. Lower TEST to clear the logic. A new rising edge of TEST starts a fresh count.

With the taps shorted, eps is driven from VCM through the last 5 kΩ section and the short, so the integrator's input offset Vos reaches the count as about 5·Vos against the full scale. A positive offset lowers the count by about 4096·5·Vos/(2·0.6 V), and the window holds an offset of up to about 7.5 mV. The model's run with 5 mV of added offset moves the count by 1.008, 1.031 and 1.031 times that figure at tt, slow and fast (row self_test_gain, 0.9 to 1.1, CI run on commit e80d3ac).

## Performance

Every figure here comes from the clean-clone CI run on commit e80d3ac (2026-12-25), which ran `signoff run` on every configuration. The source column says whether a figure comes from the model, from the transistors with the front end and integrator extracted from their layouts (the quantizer and clock generator are schematics with estimated wire loads), or from a schematic. The corners are tt (1.2 V, 27 °C), slow (ss transistors, high rppd and MIM, 1.08 V, −40 °C) and fast (ff, low rppd and MIM, 1.32 V, 85 °C). Noise is judged at 85 °C at each corner.

| figure | source | bench | tt | slow | fast | limit |
|---|---|---|---|---|---|---|
| SNDR at −6 dBFS, 1 MHz, 2 MHz band, 12 seeds pooled (dB) | model | model | 67.19 | 67.29 | 66.61 | ≥ 66 |
| SNDR at −6 dBFS at 85 °C (dB) | model | model | 66.77 | 66.69 | | ≥ 66 |
| alias rejection, tone at fs + 1 MHz (dB) | model | model | 53.58 | 53.80 | 53.85 | ≥ 44 |
| SNDR loss at 10 ps rms clock jitter (dB) | model | model | 0.07 | 0.14 | −0.18 | ≤ 1, stretch |
| ones density, model against transistors, worst of 0 and ±0.25 of full scale | model and extracted | agree | 0 | 0.005 | 0.005 | ≤ 0.02 |
| SINAD at −6 dBFS, 799 clocks, sine fit, BIT read at the rising edge of CLK (dB) | extracted | loop | 53.84 | 52.43 | 54.39 | ≥ 40 |
| peak residue at eps (mV) | extracted | loop | 14.66 | 14.41 | 13.56 | ≤ 80 |
| power, supply and reference (mW) | extracted | loop | 0.886 | | | ≤ 1.5 at tt |
| in-band input noise at 85 °C (µVrms, estimate) | extracted | noise | 64.52 | 66.72 | 61.15 | ≤ 70 |
| pole at eps (MHz) | extracted | noise | 1.002 | 0.988 | 1.014 | 0.9 to 1.1 |
| quantizer decision for 1 mV (ns) | schematic | quantizer | 0.394 | 0.795 | 0.257 | ≤ 0.8 |
| CMFB phase margin (degrees) | extracted | cmfb | 74.2 | 76.9 | 60.3 | ≥ 50 |
| integrator DC gain at balance / at ±0.15 V of output (dB) | extracted | cmfb | 60.6 / 59.5 | 62.6 / 62.4 | 52.3 / 47.1 | ≥ 50 |
| bias settling after a 10 µs supply ramp (µs) | extracted | startup | 0 | 0 | 0 | ≤ 5 |
| integrator input offset, worst of 16 mismatch samples (mV) | extracted | offset | 0.51 | | | ≤ 5 at tt |
| self-test count, 16 mismatch samples | model and logic | selftest | 2039 to 2056 | | | 1920 to 2176 |
| self-test logic checks, failures | RTL in Icarus | logic | 78, 0 | | | ≥ 10, 0 |
| self-test logic worst setup / hold slack, routed, 5% derate (ns) | flow | flow | | 0.362 / 0.247 | 0.336 / 0.093 | ≥ 0 |

The model's SNDR pools 12 fixed noise seeds, whose single figures span 66.68 to 68.00 dB at tt, 66.87 to 67.89 dB at slow and 65.84 to 67.09 dB at fast. The noise at 85 °C splits into Rin (39 to 43 µV), C1 sampling (38 to 42 µV), sampling on C1's top-plate capacitance (14 to 15 µV) and the integrator (about 24 µV). The integrator's gain at the ends of ±0.15 V of output falls below 50 dB at fast, because its PMOS cascode leaves saturation there, and the model carries that through the integrator's DC transfer, which it takes from each corner's block simulation. The noise figure is an estimate from .noise with each switched capacitor replaced by a noiseless resistor, plus the computed sampling terms of C1 and its top plate. The jitter loss lies within the scatter of the SNDR estimate, which is why it reads negative at fast. The SINAD of the transistor loop is measured over only 799 clocks with a 129-tap filter, so it moves by one to two dB between runs that differ only in simulator tolerance. It is a check that the circuit converts, and the model gives the SNDR.

## Curves

The curves are drawn by `make curves` (`doc/curves.py`) from the model parameters that the model bench extracted at each corner. Each point is one noise seed, so a single point scatters by about ±0.4 dB.

![SNDR against input level](sndr_vs_level.png)

The curves come from the model parameters of the run above, the clean-clone CI run on commit e80d3ac (`make curves` in that run's clone). SNDR peaks at 71.5 dB (tt, −2 dBFS), 71.4 dB (slow, −3 dBFS) and 71.9 dB (fast, −1.5 dBFS) in 16384-point runs. The largest stable input, the highest level before SNDR falls more than 6 dB below its peak, is −0.5 dBFS at tt and −1 dBFS at slow and fast.

![Output spectrum at -6 dBFS](spectrum.png)

![Alias rejection near fs](alias_rejection.png)

Alias rejection stays flat over a tone's offset from fs, because the RC section ahead of eps and the charge transfer both filter before the sample.

## Layout

The front end and the integrator are drawn by KLayout scripts from the kit's parametric cells, with the input pair in common centroid and the two sides mirrored. Both pass the kit's DRC with no error and match their schematics in LVS (`signoff run signoff/rsc_lpf.toml` and `signoff/gmc_integrator.toml`).

| block | size | area |
|---|---|---|
| rsc_lpf | 220 × 168 µm | 36883 µm² |
| gmc_integrator | 230 × 172 µm | 39514 µm² |

![rsc_lpf layout](rsc_lpf_layout.png)

![gmc_integrator layout](gmc_integrator_layout.png)

The quantizer and the clock generator are not drawn yet, and their figures come from schematics with estimated wire loads.
