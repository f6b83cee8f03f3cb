# Crossed corners

The three locked corners move transistors, passives, supply and temperature together. The specification's ranges also allow them to move apart, so the block benches are run once more at three crossings of them. Each crossing runs at the trim code that calibration picks for its passives.

| crossing | transistors | passives (res, cap) | supply | temperature | trim code |
|---|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C | 7 |
| ff_wcs_hot | ff | wcs | 1.08 V | 85 C | 0 |
| ss_wcs_hot | ss | wcs | 1.08 V | 85 C | 0 |

The crossings are defined in `crossings/crossings.toml`, which lists the same cells, layout and benches as `signoff/modulator.toml` but only these three corners. It lies outside `signoff/`, so CI and `make signoff` never run it, and it does not include the locked limits file, whose corners would otherwise be run as well. Its rows repeat the locked limits for these benches (decision, CMFB phase margin, start-up and noise at 85 C) and the project rows that judge the same benches' figures (clock gap, phi2 width, phi2 resistance, RC product, integrator load and integrator DC gain).

## Running the crossings

You run them from the project's root with

```
make crossings
```

The target draws and extracts the front end and the integrator (`make extracted`) if they are missing and then runs `signoff sim crossings/crossings.toml quantizer clocks cmfb startup noise -j 3 --out build/crossings`. It prints each bench's figures as signoff reports them, the rows with their status (`build/crossings/spec/table.md`), and a table of figures for each bench from `crossings/tables.py`. The target exits non-zero when a row is missed or a run fails. A whole run took about five minutes on three cores while a sign-off run shared the machine.

The noise row is judged at 85 C and the other rows on the noise bench at each crossing's own temperature. The noise bench therefore runs twice at ss_bcs_cold (at -40 C and at 85 C), and twice with the same result at the two hot crossings.

## Results

The run recorded here was made with `make crossings` on 2026-12-23 at 13:25 UTC, on commit 5beb963 with one change in the work tree, the integrator_dc_gain row added to `crossings/crossings.toml`, which is committed with this record. The front end and the integrator were simulated from their extracted layouts (`make extracted`, with identical fingers merged), and the quantizer and clock generator as schematics, which is why signoff marks each row "met on the schematic". The run exited 0, so every row held at every crossing.

| row | limit | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | status |
|---|---|---|---|---|---|
| decision (ns) | at most 0.8 | 0.795 | 0.385 | 0.676 | met |
| cmfb_phase_margin (deg) | at least 50 | 79.4 | 62.5 | 70.6 | met |
| startup (us) | at most 5 | 0 | 0 | 0 | met |
| noise at 85 C (uVrms) | at most 70 | 64.24 | 69.99 | 69.74 | met |
| clock_gap (ps) | at least 80 | 363 | 224 | 364 | met |
| phi2_width (ns) | at least 1.5 | 1.593 | 1.731 | 1.588 | met |
| phi2_resistance (ohm) | at most 890 | 738 (671 at 85 C) | 439 | 752 | met |
| rc_product | 0.96 to 1.04 | 1.011 (1.031 at 85 C) | 0.985 | 0.985 | met |
| integrator_load (fF) | at most 185 | 164.1 (178.8 at 85 C) | 171.4 | 170.8 | met |
| integrator_dc_gain (dB) | at least 50 | 61.74 | 51.29 | 57.14 | met |

The noise row is the tightest, at 69.99 uVrms at ff_wcs_hot, 0.02 uVrms inside its limit, with 69.74 uVrms at ss_wcs_hot, which is the locked slow corner taken to 85 C. The integrator's DC gain is lowest at ff_wcs_hot (51.3 dB), where the fast transistors at 1.08 V leave its NMOS stack the least room. The quantizer bench has no passives and no trim, so at ss_bcs_cold it repeats the locked slow corner, 5 ps inside its limit.

The tables below give every figure that the benches printed at each crossing. The absolute edge times that the quantizer and clocks benches measure on the way (tclk, tbit, tstart, tend and t_*) are left out, and you can find them in each run's `run.log` under `build/crossings/spec`.

### Quantizer (quantizer bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|
| decision_rise_ns | 0.78223 | 0.37722 | 0.66595 |
| decision_fall_ns | 0.79468 | 0.38542 | 0.67629 |
| decision_ns | 0.79468 | 0.38542 | 0.67629 |
| idd_ua | 41.886 | 50.9 | 44.409 |

### Clock generator (clocks bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|
| periods_found | 8 | 8 | 8 |
| gap12_ps | 362.99 | 224.46 | 364.42 |
| gap21_ps | 559.1 | 346.25 | 556.88 |
| gap_ps | 362.99 | 224.46 | 364.42 |
| phi2_width_ns | 1.593 | 1.7313 | 1.5885 |
| phi2_width_min_ns | 1.5929 | 1.7313 | 1.5884 |
| phi2_width_max_ns | 1.5932 | 1.7314 | 1.5886 |
| clkq_after_phi2_ps | 350.44 | 214.76 | 346.5 |
| sel_after_phi2_ps | 122.74 | 89.25 | 127.13 |
| clkq_after_sel_ps | 228.45 | 126.16 | 220.26 |
| clkq_delay_ps | 858.14 | 556.19 | 861.66 |
| clkq_high_ns | 2.2516 | 2.141 | 2.2599 |
| phi2_rise_ps | 159.11 | 120.48 | 176.33 |
| phi2_fall_ps | 132.5 | 104.76 | 144.31 |
| idd_ua | 125.55 | 132.56 | 125.76 |
| power_uw | 135.59 | 143.17 | 135.82 |

### Common-mode feedback (cmfb bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|
| out_cm_v | 0.35008 | 0.34741 | 0.34384 |
| idd_ma | 0.43228 | 0.57433 | 0.49719 |
| dc_gain_db | 61.738 | 51.293 | 57.142 |
| int_gain_10mhz | 18.944 | 17.134 | 17.77 |
| prop_gain_256mhz | 4.5909 | 3.3573 | 3.6262 |
| int_fu_mhz | 189.44 | 171.34 | 177.7 |
| cmfb_ugf_mhz | 38.954 | 23.456 | 29.936 |
| phase_margin_deg | 79.389 | 62.519 | 70.618 |

### Start-up (startup bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|
| bias_drop_mv | 72.226 | 103.19 | 103.68 |
| settle_us | 0 | 0 | 0 |

### Noise (noise bench)

| figure | ss_bcs_cold | ss_bcs_cold at 85 C | ff_wcs_hot | ff_wcs_hot at 85 C | ss_wcs_hot | ss_wcs_hot at 85 C |
|---|---|---|---|---|---|---|
| rin_kohm | 17.868 | 18.214 | 22.217 | 22.217 | 22.217 | 22.217 |
| c1_ff | 221.01 | 221.13 | 173.24 | 173.24 | 173.25 | 173.25 |
| transfer_tau_vrefn_ps | 96.059 | 108.54 | 65.762 | 65.762 | 83.638 | 83.638 |
| transfer_tau_vrefp_ps | 163.21 | 148.52 | 76.073 | 76.073 | 130.28 | 130.28 |
| transfer_tau_ps | 163.21 | 148.52 | 76.073 | 76.073 | 130.28 | 130.28 |
| transfer_tau_per_ts | 0.041781 | 0.038021 | 0.019475 | 0.019475 | 0.033353 | 0.033353 |
| c1_bottom_ff | 77.606 | 78.486 | 170.92 | 170.92 | 171.86 | 171.86 |
| phi2_resistance_ohm | 738 | 671.36 | 439.08 | 439.08 | 751.82 | 751.82 |
| rc_product | 1.011 | 1.0311 | 0.98534 | 0.98534 | 0.98539 | 0.98539 |
| c_top_ff | 84.174 | 84.039 | 52.133 | 52.133 | 51.678 | 51.678 |
| integrator_load_ff | 164.06 | 178.83 | 171.42 | 171.42 | 170.75 | 170.75 |
| circuit_noise_uvrms | 36.052 | 45.561 | 51.427 | 51.427 | 51.131 | 51.131 |
| sampling_noise_uvrms | 35.843 | 45.282 | 47.468 | 47.468 | 47.421 | 47.421 |
| input_uvrms | 50.838 | 64.236 | 69.985 | 69.985 | 69.736 | 69.736 |

## What was not run

- The loop bench (the whole modulator), the c1_codes bench and the offset bench were not run at the crossings.
- No mismatch samples were run at the crossings.
- No crossing at 1.32 V was run, and no crossing with typical transistors or passives.
- The model, agree and selftest benches were not run at the crossings; the model's SNDR at slow passives and 85 C is the sign-off row `sndr_slow_hot`.
