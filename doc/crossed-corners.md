# Crossed corners

The locked corners pair slow transistors with the low supply and -20 C, and fast transistors with the high supply and 70 C. The specification's ranges also allow the crossings below, which CI does not run. They are the corners of a separate configuration (crossed/acacolumnsar_crossed.toml). It holds the locked and project limits of every row that these benches print but drops the rows' corners and at keys, so that every row is read at every crossing. The slow and fast corners of the passives (res, cap and hbt) are the kit's wcs and bcs.

| Crossing | Transistors | Passives | vdda (V) | vddd (V) | Temperature (C) |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.95 | 1.32 | -20 |
| ff_hot_low | ff | bcs | 1.65 | 1.08 | 70 |
| ss_bcs | ss | bcs | 1.65 | 1.08 | -20 |
| ff_wcs | ff | wcs | 1.95 | 1.32 | 70 |

Every bench runs once at each crossing on the schematic netlists, through `signoff sim CONFIG BENCH --corner NAME`, two simulations at a time. Note that the benches hold the bias lines at their typical values (vb_pd 1.045 V, vb_pu vdda - 1.22 V) until the model's calibration sets them at each corner, so a cidac row can miss at a crossing for that reason alone. A bench that crashes, times out or prints no figure fails its rows.

## Results

| Bench | Figure | Limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| cidac | coarse_spread_pct | at most 0.25 % | **FAIL** 0.2803 | **FAIL** 0.4101 | **FAIL** 0.3739 | **FAIL** 0.2601 |
| cidac | coarse_trim_low_pct | at most -12 % | -14.71 | -17.01 | -15.89 | -15.7 |
| cidac | coarse_trim_high_pct | at least 12 % | 14.28 | 16.36 | 15.39 | 15.15 |
| cidac | pedestal_lsb | at least 110, at most 130 LSB | 113.9 | 125.3 | 124.2 | 114.6 |
| cidac | pu_pd_error_pct | at least -2, at most 2 % | 0.5125 | -0.6891 | 1.037 | -0.5276 |
| cidac | xd_floor_margin_mv | at least 100 mV | 193.8 | **FAIL** 61.54 | **FAIL** -160.1 | 414.2 |
| droop | droop_uv | at most 488 uV | 133 | 119.2 | 73.6 | 305 |
| comparator | trip_error_lsb | at most 3 LSB | 1.101 | 1.501 | 0.7012 | 1.701 |
| comparator | recovery_errors | at most 0 | 0 | 0 | 0 | 0 |
| window | window_ns | at least 120, at most 240 ns | 197.9 | 177.2 | 160.5 | 228.8 |
| window | window_strobe_tau | at least 3 | 3.764 | 3.885 | 4.269 | 3.166 |
| preamp | phase_margin_deg | at least 50 deg | 89.85 | 89.98 | 89.53 | 90.26 |
| preamp | saturation_margin_mv | at least 0 mV | 147.8 | 113.2 | 130.4 | 113.5 |
| powerdown | idd_na | at most 10 nA | 0.04224 | 0.9571 | 0.03755 | 0.9951 |
| noise | input_noise_uv | at most 250 uV | 174.1 | 224 | 184.2 | 218 |
| level_shifter | flip_ns | at most 50 ns | 5.64 | 7.048 | 7.786 | 5.635 |
| sample_tg | settle_ns | at most 1000 ns | 394.5 | 363.3 | 414.8 | 372.7 |
| sample_tg | leak_fa | at most 2000 fA | 0.7694 | 10.92 | 0.7767 | 10.46 |

6 of 72 figures fail.
These runs ended with a non-zero exit status, which signoff sim also returns when a row is missed: cidac at ss_cold_high (1), cidac at ff_hot_low (1), cidac at ss_bcs (1), cidac at ff_wcs (1).
The logs are in build/crossed/logs, and each run's deck and ngspice log in build/crossed/BENCH/CROSSING/spec.

## Run

Run by `make crossed` on 2026-12-20 at commit d5904d5, on the schematic netlists, in 52 minutes. At the start the working tree had uncommitted changes in benches/cidac.sp, benches/column.tcl, benches/cidac.tcl, benches/matching.sp, crossed/, scripts/crossed.tcl.
The column, level_shifter_pd and logic benches are not run at the crossings.
The cidac runs set their bias lines with the bias run as it stood at the start, which drove the c-ciDAC, its inject gates and the window from ideal controls. The committed bias run drives the column subcircuit through its own level shifters, which gives slightly different lines, and the crossings were not run again with it.
