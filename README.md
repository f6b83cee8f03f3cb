# RSC-LPF delta-sigma modulator

A second-order, single-bit continuous-time delta-sigma modulator for a radio's baseband receive channel on IHP SG13G2, with sg13_lv devices from 1.08 to 1.32 V and -40 to 85 C. It digitises a 2 MHz band at 256 MS/s (OSR 64), with a full scale of ±0.6 V differential set by the reference (VREFP - VREFN).

Its front end is a combined RC and switched-capacitor low-pass filter (RSC-LPF). The input reaches the summing node eps through 20 kohm rppd resistors, and the 1-bit feedback reaches it through a 0.195 pF switched MIM capacitor C1, so Rin·C1 = Ts. A 16 pF capacitor CP on each side places the pole at eps at 1 MHz. Because eps only takes a small charge step each clock, no amplifier has to settle the feedback, and the feedback charge does not depend on clock jitter. A Gm-C integrator with a resistor R_E in series with its capacitor forms the second pole and compensates the loop delay, and a StrongARM latch with an SR latch quantizes.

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

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, on the kit's sg13_lv MOS, rppd resistors and cap_cmim capacitors, with estimated wire loads. The top level `modulator` only wires them.

| port | direction | description |
|---|---|---|
| INP, INN | analog in | differential input, common mode 0.35 V |
| VREFP, VREFN, VCM | analog in | reference, 0.65, 0.05 and 0.35 V |
| CLK | in | 256 MHz clock, 0 to VDD |
| TEST | in | self-test mode, active high; shorts both taps of each Rin to VCM |
| BIT | out | bitstream, 1 when the input is positive |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Every figure below comes from the sign-off run of 2026-12-22 (`signoff run signoff/modulator.toml`, as `.ci/run` calls it in a fresh clone) on the schematics with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout. The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.08 V, -40 C) and fast (ff, bcs passives, 1.32 V, 85 C). The noise row is judged at 85 C at each corner.

| figure | bench | tt | slow | fast | limit |
|---|---|---|---|---|---|
| SINAD, -6 dBFS sine at 1 MHz (dB) | loop | 56.46 | 55.55 | 54.52 | at least 40 |
| peak residue at eps (mV) | loop | 11.05 | 10.47 | 14.79 | at most 80 |
| power, supply and reference (mW) | loop | 0.671 | 0.436 | 0.970 | at most 1.5, judged at tt |
| quantizer decision, 1 mV (ns) | quantizer | 0.394 | 0.795 | 0.257 | at most 0.8 |
| CMFB phase margin (deg) | cmfb | 66.5 | 71.1 | 65.6 | at least 50 |
| in-band input noise at 85 C (uVrms, estimate) | noise | 67.6 | 76.5 | 59.7 | at most 70 |
| bias settling after the supply ramp (us) | startup | 0 | 0 | 0 | at most 5 |
| ones density, DC input of +0.25 of full scale | loop | 0.625 | 0.610 | 0.650 | ideal 0.625, no row yet |
| margin from BIT settled to φ2 rising (ns) | loop | 1.51 | 1.10 | 1.68 | no row yet |

The noise figure at slow misses its limit and is listed in `signoff/pending`. It is an estimate: .noise of the front end and integrator, with each switched capacitor replaced by a noiseless Ts/C1, plus the computed sampling term 4kT·Rin²·C1·fs of each side. The SNDR, alias-rejection, agreement, self-test and logic rows wait for the model and the self-test logic.

The RC trim is not built yet, so full scale follows Rin·C1. A -6 dBFS sine reads 0.47 of full scale at tt, 0.41 at slow and 0.56 at fast in the loop bench of the same run.

## Tools

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is the list of what is not met or not built.

## Use

| command | what it does |
|---|---|
| `make` | runs the loop bench at typical: the whole circuit converting a -6 dBFS sine, printing SINAD, residue and power |
| `make BENCH CORNER=slow` | runs one bench (loop, quantizer, clocks, cmfb, noise, startup) at one corner |
| `make test` | runs the measurement tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The loop bench takes about 14 minutes a corner, and a whole `signoff run` about 15 minutes on 8 cores, since the corners run side by side.
