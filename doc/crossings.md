# Crossed corners

The three locked corners move transistors, passives, supply and temperature together. The specification's ranges also allow them to move apart, so the block benches are run once more at three crossings of them. Each crossing runs at the trim code that calibration picks for its passives.

| crossing | transistors | passives (res, cap) | supply | temperature | trim code |
|---|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C | 7 |
| ff_wcs_hot | ff | wcs | 1.08 V | 85 C | 0 |
| ss_wcs_hot | ss | wcs | 1.08 V | 85 C | 0 |

The crossings are defined in `crossings/crossings.toml`, which lists the same cells, layout and benches as `signoff/modulator.toml` but only these three corners. It lies outside `signoff/`, so CI and `make signoff` never run it, and it does not include the locked limits file, whose corners would otherwise be run as well. Its rows repeat the locked limits for these benches (decision, CMFB phase margin, start-up and noise at 85 C) and the project rows that judge the same benches' figures (clock gap, phi2 width, phi2 resistance, RC product and integrator load).

## Running the crossings

You run them from the project's root with

```
make crossings
```

The target builds `build/gds/rsc_lpf.gds` if it is missing and then runs `signoff sim crossings/crossings.toml quantizer clocks cmfb startup noise -j 3 --out build/crossings`. It prints each bench's figures as signoff reports them, the rows with their status (`build/crossings/spec/table.md`), and a table of figures for each bench from `crossings/tables.py`. The target exits non-zero when a row is missed or a run fails. A whole run takes under two minutes on three cores.

The noise row is judged at 85 C and the other rows on the noise bench at each crossing's own temperature. The noise bench therefore runs twice at ss_bcs_cold (at -40 C and at 85 C), and twice with the same result at the two hot crossings.

## Results

The run recorded here was made with `make crossings` on 2026-12-22 at 22:23 UTC. The tree was commit 2594420 with uncommitted changes in the working tree. The Gm-C integrator (`spice/gmc_integrator.spice`) was part-way through its noise repair, with a 1280 um input pair of 256 fingers, cross-coupled neutralization capacitors and degenerated sinks. `benches/noise.sp` held the load integrator's inputs at VCM. The front end was simulated as extracted from `build/gds/rsc_lpf.gds`, and the integrator, quantizer and clock generator as schematics with estimated wire loads.

| row | limit | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot | status |
|---|---|---|---|---|---|
| decision (ns) | at most 0.8 | 0.795 | 0.385 | 0.676 | met |
| cmfb_phase_margin (deg) | at least 50 | 61.2 | 55.4 | 56.9 | met |
| startup (us) | at most 5 | 0 | 0 | 0 | met |
| noise at 85 C (uVrms) | at most 70 | 64.37 | 70.25 | 70.62 | missed at ff_wcs_hot and ss_wcs_hot |
| clock_gap (ps) | at least 80 | 378 | 230 | 377 | met |
| phi2_width (ns) | at least 1.5 | 1.564 | 1.717 | 1.562 | met |
| phi2_resistance (ohm) | at most 890 | 732 (667 at 85 C) | 437 | 746 | met |
| rc_product | 0.96 to 1.04 | 1.011 (1.031 at 85 C) | 0.985 | 0.985 | met |
| integrator_load (fF) | at most 185 | 165.6 (176.8 at 85 C) | 176.1 | 168.9 | met |

The noise row fails at both hot crossings with slow passives. The circuit noise of the front end and integrator (circuit_noise_uvrms, about 52 uV) and the sampling term (about 47 uV) add to 70.25 and 70.62 uVrms against 70, a miss of under 1%. This was measured on an integrator that was still being changed, and the row must be judged again once the noise repair is committed.

The quantizer bench has no passives and no trim, so at ss_bcs_cold it repeats the locked slow corner. Its decision there is 0.795 ns, 5 ps inside the limit.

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
| gap12_ps | 378.03 | 229.87 | 377.13 |
| gap21_ps | 571.2 | 353.63 | 570.28 |
| gap_ps | 378.03 | 229.87 | 377.13 |
| phi2_width_ns | 1.5642 | 1.7169 | 1.5623 |
| phi2_width_min_ns | 1.564 | 1.7169 | 1.5622 |
| phi2_width_max_ns | 1.5644 | 1.717 | 1.5624 |
| clkq_after_phi2_ps | 350.69 | 215.23 | 347.02 |
| sel_after_phi2_ps | 122.74 | 89.21 | 127.14 |
| clkq_after_sel_ps | 228.69 | 126.64 | 220.78 |
| clkq_delay_ps | 858.57 | 556.62 | 862.19 |
| clkq_high_ns | 2.2799 | 2.1551 | 2.2854 |
| phi2_rise_ps | 159.05 | 120.48 | 176.47 |
| phi2_fall_ps | 132.51 | 104.92 | 144.29 |
| idd_ua | 118.3 | 124.82 | 118.47 |
| power_uw | 127.76 | 134.81 | 127.95 |

### Common-mode feedback (cmfb bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|
| out_cm_v | 0.35999 | 0.34758 | 0.3544 |
| idd_ma | 0.32332 | 0.45852 | 0.39793 |
| dc_gain_db | 51.134 | 45.75 | 46.843 |
| int_gain_10mhz | 16.684 | 16.743 | 16.652 |
| prop_gain_256mhz | 4.1325 | 3.2424 | 3.3943 |
| int_fu_mhz | 166.84 | 167.43 | 166.52 |
| cmfb_ugf_mhz | 27.421 | 23.884 | 23.09 |
| phase_margin_deg | 61.162 | 55.415 | 56.89 |

### Start-up (startup bench)

| figure | ss_bcs_cold | ff_wcs_hot | ss_wcs_hot |
|---|---|---|---|
| bias_drop_mv | 69.579 | 100.03 | 100.4 |
| settle_us | 0 | 0 | 0 |

### Noise (noise bench)

| figure | ss_bcs_cold | ss_bcs_cold at 85 C | ff_wcs_hot | ff_wcs_hot at 85 C | ss_wcs_hot | ss_wcs_hot at 85 C |
|---|---|---|---|---|---|---|
| rin_kohm | 17.868 | 18.214 | 22.217 | 22.217 | 22.217 | 22.217 |
| c1_ff | 221.02 | 221.13 | 173.25 | 173.25 | 173.26 | 173.26 |
| transfer_tau_vrefn_ps | 95.738 | 108.14 | 65.423 | 65.423 | 83.244 | 83.244 |
| transfer_tau_vrefp_ps | 161.93 | 147.58 | 75.652 | 75.652 | 129.34 | 129.34 |
| transfer_tau_ps | 161.93 | 147.58 | 75.652 | 75.652 | 129.34 | 129.34 |
| transfer_tau_per_ts | 0.041455 | 0.03778 | 0.019367 | 0.019367 | 0.033112 | 0.033112 |
| c1_bottom_ff | 73.261 | 74.009 | 166.66 | 166.66 | 167.38 | 167.38 |
| phi2_resistance_ohm | 732.23 | 667.1 | 436.64 | 436.64 | 746.37 | 746.37 |
| rc_product | 1.011 | 1.0311 | 0.98538 | 0.98538 | 0.98542 | 0.98542 |
| c_top_ff | 84.325 | 84.201 | 52.314 | 52.314 | 51.86 | 51.86 |
| integrator_load_ff | 165.58 | 176.81 | 176.12 | 176.12 | 168.89 | 168.89 |
| circuit_noise_uvrms | 36.697 | 45.742 | 51.773 | 51.773 | 52.314 | 52.314 |
| sampling_noise_uvrms | 35.852 | 45.294 | 47.487 | 47.487 | 47.441 | 47.441 |
| input_uvrms | 51.303 | 64.373 | 70.254 | 70.254 | 70.621 | 70.621 |

## What was not run

- The loop bench (the whole modulator), the c1_codes bench and the offset bench were not run at the crossings.
- No mismatch samples were run at the crossings.
- No crossing at 1.32 V was run, and no crossing with typical transistors or passives.
- The integrator was not drawn, so its rows here are on the schematic with estimated wire loads. Only the front end is extracted.
- The model, self-test and logic rows have no bench at any corner yet.
