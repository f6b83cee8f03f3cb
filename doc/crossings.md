# Crossed corners

The three locked corners move transistors, passives, supply and temperature together. The specification's ranges also allow them to move apart, so the block benches are run once more at four crossings of them. Each crossing runs at the trim code that calibration picks for its passives.

| crossing | transistors | passives (res, cap) | supply | temperature | trim code |
|---|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C | 7 |
| ff_wcs_hot | ff | wcs | 1.08 V | 85 C | 0 |
| ss_wcs_hot | ss | wcs | 1.08 V | 85 C | 0 |
| ff_bcs_cold | ff | bcs | 1.32 V | -40 C | 7 |

The crossings are defined in `crossings/crossings.toml`, which lists the same cells, layout and benches as `signoff/modulator.toml` but only these four corners. It lies outside `signoff/`, so CI and `make signoff` never run it, and it does not include the locked limits file, whose corners would otherwise be run as well. Its rows repeat the locked limits for these benches (decision, CMFB phase margin, start-up and noise at 85 C) and the project rows that judge the same benches' figures (clock gap, phi2 width, phi2 resistance, RC product, integrator load, the integrator's DC gain at balance and at the swing ends, and its saturation margin).

## Running the crossings

You run them from the project's root with

```
make crossings
```

The target draws and extracts the front end and the integrator (`make extracted`) if they are missing and then runs `signoff sim crossings/crossings.toml quantizer clocks cmfb startup noise -j 3 --out build/crossings`. It prints each bench's figures as signoff reports them, the rows with their status (`build/crossings/spec/table.md`), and a table of figures for each bench from `crossings/tables.py`. The target exits non-zero when a row is missed or a run fails. A whole run took about three minutes on three cores.

The noise row is judged at 85 C and the other rows on the noise bench at each crossing's own temperature. The noise bench therefore runs twice at ss_bcs_cold (at -40 C and at 85 C), and twice with the same result at the two hot crossings.

## Results

The run recorded here was made with `make crossings` on 2026-12-24 at 01:15 UTC, on commit a23cf37, with the front end and the integrator simulated from their extracted layouts (`make extracted`, with identical fingers merged) and the quantizer and clock generator as schematics, which is why signoff marks each row "met on the schematic". The run exited non-zero, because the integrator's swing gain and saturation rows are missed, as they are at the locked corners (`signoff/pending`).

| row | limit | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | ff_bcs_cold | status |
|---|---|---|---|---|---|---|
| decision (ns) | at most 0.8 | 0.795 | 0.385 | 0.676 | 0.251 | met |
| cmfb_phase_margin (deg) | at least 50 | 79.4 | 62.5 | 70.6 | 78.3 | met |
| startup (us) | at most 5 | 0 | 0 | 0 | 0 | met |
| noise at 85 C (uVrms) | at most 70 | 61.75 | 66.98 | 66.72 | 62.15 | met |
| clock_gap (ps) | at least 80 | 353 | 218 | 354 | 144 | met |
| phi2_width (ns) | at least 1.5 | 1.592 | 1.726 | 1.585 | 1.801 | met |
| phi2_resistance (ohm) | at most 890 | 846 (674 at 85 C) | 380 | 546 | 226 (260 at 85 C) | met |
| rc_product | 0.96 to 1.04 | 1.016 (1.037 at 85 C) | 0.992 | 0.993 | 1.017 (1.037 at 85 C) | met |
| integrator_load (fF) | at most 185 | 164.0 (178.8 at 85 C) | 171.4 | 170.7 | 168.4 (178.0 at 85 C) | met |
| integrator_dc_gain (dB) | at least 50 | 61.74 | 51.29 | 57.14 | 62.00 | met |
| integrator_dc_gain_swing (dB) | at least 50 | 61.48 | 45.48 | 54.53 | 61.56 | **missed** at ff_wcs_hot |
| integrator_saturation (mV) | at least 25 | -38.72 | -76.96 | -76.16 | -2.14 | **missed** at every crossing |

The noise estimate stays at or below 67 uVrms at every crossing, the tightest being 66.98 uVrms at ff_wcs_hot and 66.72 uVrms at ss_wcs_hot, the locked slow corner taken to 85 C. The φ2 path is tightest at ss_bcs_cold at code 7 (846 ohm against 890), where the largest trimmed C1 meets slow transistors. C_T stays between 20.8 and 32.4 fF, and the pole at eps between 0.987 and 1.011 MHz. The integrator's DC gain at balance is lowest at ff_wcs_hot (51.3 dB), and there its gain at the swing ends falls to 45.5 dB. Its saturation margin is negative at every crossing, most at the hot ones, because at 85 C the kit's vdss stays near 0.13 V a device (`doc/failures.md`, Integrator saturation at 85 C).

The tables below give every figure that the benches printed at each crossing. The absolute edge times that the quantizer and clocks benches measure on the way (tclk, tbit, tstart, tend and t_*) are left out, and you can find them in each run's `run.log` under `build/crossings/spec`.

### Quantizer (quantizer bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | ff_bcs_cold |
|---|---|---|---|---|
| decision_rise_ns | 0.78223 | 0.37722 | 0.66595 | 0.24591 |
| decision_fall_ns | 0.79468 | 0.38542 | 0.67629 | 0.25115 |
| decision_ns | 0.79468 | 0.38542 | 0.67629 | 0.25115 |
| idd_ua | 41.886 | 50.9 | 44.409 | 61.609 |

### Clock generator (clocks bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | ff_bcs_cold |
|---|---|---|---|---|
| periods_found | 8 | 8 | 8 | 8 |
| gap12_ps | 352.62 | 217.58 | 353.58 | 143.92 |
| gap21_ps | 588.92 | 367.07 | 587.9 | 243.62 |
| gap_ps | 352.62 | 217.58 | 353.58 | 143.92 |
| phi2_width_ns | 1.5922 | 1.7263 | 1.5853 | 1.8011 |
| phi2_width_min_ns | 1.5918 | 1.7263 | 1.5852 | 1.801 |
| phi2_width_max_ns | 1.5926 | 1.7264 | 1.5854 | 1.8012 |
| clkq_after_phi2_ps | 383.07 | 238.57 | 380.88 | 157.86 |
| sel_after_phi2_ps | 164.27 | 124.03 | 172.18 | 79.97 |
| clkq_after_sel_ps | 219.28 | 114.71 | 209.24 | 77.89 |
| clkq_delay_ps | 875.18 | 564.78 | 877.51 | 381.79 |
| clkq_high_ns | 2.2321 | 2.1318 | 2.2424 | 2.0725 |
| phi2_rise_ps | 136.4 | 100.41 | 149.66 | 68.76 |
| phi2_fall_ps | 118.3 | 91.69 | 127.79 | 59.79 |
| idd_ua | 123.78 | 130.49 | 123.91 | 161.62 |
| power_uw | 133.68 | 140.93 | 133.82 | 213.34 |

### Common-mode feedback and integrator headroom (cmfb bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | ff_bcs_cold |
|---|---|---|---|---|
| out_cm_v | 0.35008 | 0.34741 | 0.34384 | 0.35019 |
| idd_ma | 0.43228 | 0.57433 | 0.49719 | 0.65565 |
| dc_gain_db | 61.738 | 51.293 | 57.142 | 61.998 |
| int_gain_10mhz | 18.944 | 17.134 | 17.77 | 20.565 |
| prop_gain_256mhz | 4.5909 | 3.3573 | 3.6262 | 5.0464 |
| int_fu_mhz | 189.44 | 171.34 | 177.7 | 205.65 |
| dc_gain_swing_db | 61.484 | 45.482 | 54.529 | 61.557 |
| sat_margin_mv | -38.72 | -76.96 | -76.16 | -2.14 |
| cmfb_ugf_mhz | 38.956 | 23.456 | 29.936 | 41.082 |
| phase_margin_deg | 79.406 | 62.491 | 70.612 | 78.344 |

### Start-up (startup bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | ff_bcs_cold |
|---|---|---|---|---|
| bias_drop_mv | 72.226 | 103.19 | 103.68 | 74.579 |
| settle_us | 0 | 0 | 0 | 0 |

### Noise, C_T and the pole at eps (noise bench)

| figure | ss_bcs_cold | ss_bcs_cold at 85 | ff_wcs_hot | ff_wcs_hot at 85 | ss_wcs_hot | ss_wcs_hot at 85 | ff_bcs_cold | ff_bcs_cold at 85 |
|---|---|---|---|---|---|---|---|---|
| rin_kohm | 17.868 | 18.214 | 22.217 | 22.217 | 22.217 | 22.217 | 17.868 | 18.214 |
| c1_ff | 222.13 | 222.34 | 174.4 | 174.4 | 174.57 | 174.57 | 222.3 | 222.4 |
| transfer_tau_vrefn_ps | 170.67 | 146.95 | 66.331 | 66.331 | 92.274 | 92.274 | 49.332 | 57.84 |
| transfer_tau_vrefp_ps | 188.03 | 149.75 | 55.381 | 55.381 | 95.225 | 95.225 | 50.228 | 53.072 |
| transfer_tau_ps | 188.03 | 149.75 | 66.331 | 66.331 | 95.225 | 95.225 | 50.228 | 57.84 |
| transfer_tau_per_ts | 0.048136 | 0.038337 | 0.016981 | 0.016981 | 0.024378 | 0.024378 | 0.012859 | 0.014807 |
| c1_bottom_ff | 95.235 | 96.344 | 186.57 | 186.57 | 179.03 | 179.03 | 94.559 | 95.362 |
| phi2_resistance_ohm | 846.24 | 673.51 | 380.34 | 380.34 | 545.53 | 545.53 | 225.95 | 260.07 |
| rc_product | 1.0161 | 1.0367 | 0.99192 | 0.99192 | 0.99288 | 0.99288 | 1.0168 | 1.037 |
| c_top_ff | 28.748 | 29.477 | 21.599 | 21.599 | 20.775 | 20.775 | 32.415 | 32.203 |
| c_top_max_ff | 28.776 | 29.413 | 30.384 | 30.384 | 28.121 | 28.121 | 32.411 | 32.206 |
| integrator_load_ff | 163.98 | 178.82 | 171.39 | 171.39 | 170.73 | 170.73 | 168.39 | 177.96 |
| cp_pf | 18.925 | 18.912 | 15.223 | 15.223 | 15.324 | 15.324 | 19.069 | 19.123 |
| pole_mhz | 1.0108 | 1.0045 | 0.99516 | 0.99516 | 0.98687 | 0.98687 | 1.0113 | 0.99943 |
| eps_series_ohm | 1.1806 | 1.0366 | 0.0042285 | 0.0042285 | 0.000155 | 0.000155 | 1.5051 | 1.3084 |
| noise_c1_uvrms | 30.579 | 38.651 | 41.756 | 41.756 | 41.776 | 41.776 | 30.591 | 38.657 |
| noise_ct_uvrms | 11.001 | 14.073 | 14.695 | 14.695 | 14.412 | 14.412 | 11.681 | 14.71 |
| circuit_noise_uvrms | 36.394 | 46.052 | 50.261 | 50.261 | 49.984 | 49.984 | 35.931 | 46.394 |
| noise_rin_uvrms | 31.48 | 39.28 | 43.29 | 43.29 | 43.46 | 43.46 | 31.47 | 39.2 |
| noise_frontend_switches_uvrms | 1.83 | 2.529 | 2.036 | 2.036 | 0.3955 | 0.3955 | 1.507 | 2.219 |
| integrator_noise_uvrms | 18.09 | 23.81 | 25.37 | 25.37 | 24.6 | 24.6 | 17.19 | 24.63 |
| sampling_noise_uvrms | 32.498 | 41.133 | 44.266 | 44.266 | 44.192 | 44.192 | 32.745 | 41.361 |
| input_uvrms | 48.791 | 61.747 | 66.975 | 66.975 | 66.719 | 66.719 | 48.614 | 62.154 |

## What was not run

- The loop bench (the whole modulator), the c1_codes bench and the offset bench were not run at the crossings.
- No mismatch samples were run at the crossings.
- No crossing with typical transistors or passives was run.
- The model, agree and selftest benches were not run at the crossings. The model's SNDR at slow passives and 85 C is the sign-off row `sndr_slow_hot`.
