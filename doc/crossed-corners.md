# Crossed corners

The locked corners pair slow transistors with the low supply and -20 C, and fast transistors with the high supply and 70 C. The specification's ranges also allow the crossings below, which CI does not run. They are the corners of a configuration of their own, crossed/acacolumnsar_crossed.toml, which `signoff run` judges like the main one. It holds the locked and project limits of every row that its benches print at these corners, with the rows' corners and at keys dropped, so that every row is read at every crossing. The slow and fast corners of the passives (res, cap and hbt) are the kit's wcs and bcs.

| Crossing | Transistors | Passives | vdda (V) | vddd (V) | Temperature (C) |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.95 | 1.32 | -20 |
| ff_hot_low | ff | bcs | 1.65 | 1.08 | 70 |
| ss_bcs | ss | bcs | 1.65 | 1.08 | -20 |
| ff_wcs | ff | wcs | 1.95 | 1.32 | 70 |

`make crossed` runs `signoff run crossed/acacolumnsar_crossed.toml -v` on the schematic netlists and keeps its output in build/crossed.log. The misses stand in signoff/pending under the configuration's name (acacolumnsar_crossed:spec:ROW), so the run ends SIGNOFF OPEN while they stand, and SIGNOFF FAIL on any other miss.

## Run of 2026-12-22

`make crossed` at commit 480359d, on 8 cores with nothing else running: 14.6 min of wall time and 77.6 min of user CPU (/usr/bin/time). Verdict:

    SIGNOFF OPEN acacolumnsar_crossed (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

Its spec lines, quoted with the pending reasons cut to "[open: ...]" and the notes on unextracted netlists left out:

    OPEN  spec         16 of 19 items passed, 875 s
            pass sample_settle: 414.769 ns (at most 1000) at ss_bcs; 4 values from 363.27 to 414.77
            pass sample_leak: 10.9237 fA (at most 2000) at ff_hot_low; 4 values from 0.76937 to 10.924
            pass level_shifter_flip: 7.78553 ns (at most 50) at ss_bcs; 4 values from 5.6354 to 7.7855
            pass az_phase_margin: 89.5276 deg (at least 50) at ss_bcs; 4 values from 89.528 to 90.256
            pass preamp_bias: 113.245 mV (at least 0) at ff_hot_low; 4 values from 113.25 to 147.78
            pass noise: 224.0345 uV (at most 250) at ff_hot_low; 4 values from 174.06 to 224.03
            pass comparator_trip: 1.701205 LSB (at most 3) at ff_wcs; 4 values from 0.7012 to 1.7012
            pass comparator_recovery: 0 (at most 0) at ss_cold_high; 4 values from 0 to 0
            pass window_length: 228.82 ns (at least 120, at most 240) at ff_wcs; 4 values from 160.49 to 228.82
            pass window_strobe: 3.166093 (at least 3) at ff_wcs; 4 values from 3.1661 to 4.2686
            pass droop: 305 uV (at most 488) at ff_wcs; 4 values from 73.6 to 305
            pass powerdown: 0.995076 nA (at most 10) at ff_wcs; 4 values from 0.037552 to 0.99508
            fail cidac_coarse_spread: 0.467645 % (at most 0.25) at ss_bcs; 4 values from 0.22657 to 0.46764, 3 outside [open: ...]
            pass cidac_coarse_trim_low: -14.4948 % (at most -12) at ss_cold_high; 4 values from -16.853 to -14.495
            pass cidac_coarse_trim_high: 14.0638 % (at least 12) at ss_cold_high; 4 values from 14.064 to 16.225
            pass cidac_pedestal: 112.139 LSB (at least 110, at most 130) at ss_cold_high; 4 values from 112.14 to 122.91
            pass cidac_pu_pd: 0.0457752 % (at least -2, at most 2) at ff_wcs; 4 values from -0.0054385 to 0.045775
            fail cidac_fine_weights: 1.069 units (at most 0.1) at ff_hot_low; 4 values from 0.78585 to 1.069, 4 outside [open: ...]
            fail cidac_xd_floor: -141.01 mV (at least 100) at ss_bcs; 4 values from -141.01 to 409, 2 outside [open: ...]

The cidac bench's own figures at each crossing, from its command.log in build/signoff/acacolumnsar_crossed/spec/cidac/CROSSING (a miss in bold):

| figure (limit) | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| vb_pd, vb_pu from the bias run (V) | 1.1454, 0.6611 | 0.9498, 0.5320 | 1.1526, 0.3405 | 0.9388, 0.8614 |
| lsb_uv, coarse_lsb, window_ns | 501.8, 107.9, 196.1 | 503.5, 116.4, 174.3 | 503.8, 116.3, 158.6 | 501.4, 108.2, 225.6 |
| coarse_spread_pct (at most 0.25) | **0.281** | **0.389** | **0.468** | 0.227 |
| xd_floor_margin_mv (at least 100) | 209.5 | **55.2** | **-141.0** | 409.0 |
| fine_weight_error_units (at most 0.1) | **0.786** | **1.069** | **0.805** | **0.868** |
| pedestal_lsb (110 to 130) | 112.1 | 122.9 | 122.6 | 112.8 |
| pu_pd_error_pct (within 2) | -0.005 | +0.004 | +0.012 | +0.046 |
| CPU of its ngspice runs (min) | 12.3 | 10.9 | 11.9 | 11.4 |

## What failed

Three rows of the cidac bench, each of which also misses at the locked corners and stands there in signoff/pending with its attempts:

- cidac_coarse_spread at three crossings (0.281 % slow and cold at 1.95 V, 0.389 % fast and hot at 1.65 V, 0.468 % slow transistors with fast passives); fast transistors with slow passives reads 0.227 %, within the row. The later coarse steps shrink as xc falls (design review, X1).
- cidac_xd_floor fast and hot at 1.65 V (55.2 mV) and with slow transistors and fast passives (-141.0 mV), where the bias run raises vb_pd to 1.153 V to hold the LSB (design review, X2). The cure, a larger xd node capacitance with larger fine cells, belongs with the drawn array's counts.
- cidac_fine_weights at all four crossings (0.79 to 1.07 unit), as at the locked corners (0.69 to 0.81 unit): the 64 cells read short, about two thirds of it from the kick of each firing on the 10 kOhm bias lines (design notes).

Every other row of the nine benches is met at the four crossings. No block stopped working: every bench gave all its figures at every crossing.

## What these runs leave out

- The column bench (a whole conversion, 29 to 38 min of CPU a point in the clean-clone run of .ci/run at commit 5f213c3) does not run at the crossings, so fit, energy and step_ratio are read only at the locked corners. Nor do level_shifter_pd, logic and matching, whose rows are read at tt or at the locked corners.
- cidac_window_delay is not read here: the cidac bench runs its delayed copy of the column only at the corners named ss and ff. The line-impedance sweep runs only at tt.
- Every figure here is from the schematic, with the array's estimated wire loads; the array is not drawn yet.

## Earlier runs

The crossings were first run on 2026-12-20 (commit 404693b) by a project script that ran the benches through `signoff sim` and judged the figures itself; that script is gone, because signoff judges its own rows. That run, with a bias run that then drove the DAC from ideal controls, missed the same coarse spread at all four crossings (0.26 to 0.41 %) and the xd floor at the same two (61.5 and -160.1 mV). On 2026-12-21 the cidac bench on the column's path was run at the crossings by `signoff sim` on the code of commit e04289f and read a coarse spread of 0.228 to 0.467 % and an xd floor of 54.1 and -142.1 mV at the same two crossings.
