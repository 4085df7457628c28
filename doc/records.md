# Records on the model filter

This file is written by scripts/records.py via `make records`; rerun it to renew the file. It was last written on 2026-12-24, and the whole run took 19.9 min. The records hold the filter's distortion and multitone response at tt on the fitted Verilog-A model of gm_cell, with the other blocks as transistors, and compare them with the transistor filter where a bench gives the same figure. They are not part of CI and gate nothing.

The model carries gm3 as its only nonlinearity. The followers, the CMFB amplifiers, the banks and the bias tree stay transistors, so their distortion is in every model figure too. Every run uses the kit's models at tt (1.8 V, 27 C) from the model bench's run folder.

| netlist | what it contains |
|---|---|
| model | model filter: fitted vireo_gm cells, the rest transistors with the extracted CMFB amplifier. gm_cell is replaced by vireo_gm with the parameters that `signoff sim signoff/vireo_ladder.toml model --corner tt` fitted (run signoff_model) |
| transistors | transistors, extracted core (cmfb_amp and gm_cell extracted, the other blocks schematics), as the signoff benches simulate it |

The fit at tt: gm 0.506 mS, gm3 -0.1946 mA/V^3, output conductance 11.58 uS, excess delay 19.43 ps. The model filter's corners are 9.611 and 19.25 MHz against 9.591 and 19.18 MHz on transistors (run signoff_model).

## Summary

Amplitudes are differential peak to peak at the source (mVppd), as in bench hd3. The source is 500 Ohm per side into gate inputs, so, as bench hd3 notes, the pins see the same amplitude within 0.01 dB at 2 MHz.

| figure | low range | high range | unit | runs | netlist |
|---|---|---|---|---|---|
| IM3 at 300 mVppd per tone (1.9 and 2.1 MHz) | -45.19 | -45.26 | dBc | two_tone_low_0300, two_tone_high_0300 | model |
| IM3 at 150 mVppd per tone, 300 mVppd for both (1.9 and 2.1 MHz) | -57.46 | -57.54 | dBc | two_tone_low_0150, two_tone_high_0150 | model |
| IIP3, per tone | 4.095 | 4.116 | Vppd | two_tone_low_*, two_tone_high_* | model |
| OIP3, per tone | 1.839 | 1.852 | Vppd | two_tone_low_*, two_tone_high_* | model |
| largest input at HD3 = -40 dBc, 2 MHz | 684.7 | 691.9 | mVppd | hd3_model_low_*, hd3_model_high_* | model |
| largest input at HD3 = -40 dBc, 2 MHz | 599.9 | 602.1 | mVppd | hd3_transistors_low_*, hd3_transistors_high_* | transistors |
| HD3 at 300 mVppd, 2 MHz | -54.65 | -54.93 | dBc | hd3_model_low_0300, hd3_model_high_0300 | model |
| HD3 at 300 mVppd, 2 MHz | -53.95 | -54.22 | dBc | hd3_transistors_low_0300, hd3_transistors_high_0300 | transistors |
| HD3 at 300 mVppd, 2 MHz (bench hd3, hd3_dbc) | -53.95 | not run | dBc | signoff_hd3 | transistors |
| multitone: largest in-band intermodulation bin | -65.88 | -66.27 | dBc | multitone_low, multitone_high | model |
| dynamic range, HD3 from the model | 60.48 | 58.13 | dB | hd3_model_*, signoff_noise, signoff_tran | model HD3, transistor noise and power |
| dynamic range, HD3 from the transistors | 59.33 | 56.92 | dB | hd3_transistors_*, signoff_noise, signoff_tran | transistors HD3, transistor noise and power |
| figure of merit P / (N fc DR), HD3 from the model | 108 | 92.72 | aJ | hd3_model_*, signoff_noise, signoff_tran | model HD3, transistor noise and power |
| figure of merit P / (N fc DR), HD3 from the transistors | 140.7 | 122.5 | aJ | hd3_transistors_*, signoff_noise, signoff_tran | transistors HD3, transistor noise and power |

## Two-tone test

Two tones of equal amplitude at 1.9 and 2.1 MHz drive the filter from the source of bench ac (deck benches/records/two_tone.sp). The operating point is found with the model bench's .nodeset, the response settles for 2 us, and the next 10 us are resampled at 0.5 ns for a rectangular-window FFT. With 100 kHz bins both tones and both third-order products (1.7 and 2.3 MHz) lie exactly on the grid, so the record is coherent. IM3 is the larger of the two products, each against its nearer tone at the output. The floor column is the largest bin up to 10.5 MHz that holds no product up to the seventh order, against the mean tone.

The intercept is extrapolated from the small-signal region, the run of points from the smallest amplitude up in which IM3 rises 2 +- 0.05 dB per dB of input. A line of slope 1 through the output tone and one of slope 3 through the output IM3 product are fitted there in dB with their slopes fixed, and they meet at the intercept. Input-referred means the amplitude of each tone at the source, output-referred the amplitude of each tone at the output (the filter's gain is about -6.9 dB at 2 MHz).

Low range (RANGE = 0), model filter:

| each tone (mVppd) | output tone (mVppd) | IM3 at 1.7 MHz (dBc) | IM3 at 2.3 MHz (dBc) | floor (dBc) | run |
|---|---|---|---|---|---|
| 25 | 11.28 | -88.70 | -88.66 | -197.5 | two_tone_low_0025 |
| 50 | 22.56 | -76.65 | -76.62 | -197.5 | two_tone_low_0050 |
| 100 | 45.06 | -64.59 | -64.55 | -197.4 | two_tone_low_0100 |
| 150 | 67.44 | -57.50 | -57.46 | -197.4 | two_tone_low_0150 |
| 200 | 89.63 | -52.44 | -52.41 | -192.8 | two_tone_low_0200 |
| 300 | 133.2 | -45.23 | -45.19 | -170.5 | two_tone_low_0300 |
| 400 | 175.4 | -39.99 | -39.96 | -150.6 | two_tone_low_0400 |
| 600 | 252.8 | -32.26 | -32.25 | -122.2 | two_tone_low_0600 |
| 800 | 316.9 | -26.32 | -26.32 | -102.5 | two_tone_low_0800 |
| 1000 | 361.9 | -21.26 | -21.26 | -89.2 | two_tone_low_1000 |

IIP3 = 4.09 Vppd per tone and OIP3 = 1.84 Vppd per tone, from the points at 25, 50, 100, 150, 200, 300 mVppd.

High range (RANGE = 1), model filter:

| each tone (mVppd) | output tone (mVppd) | IM3 at 1.7 MHz (dBc) | IM3 at 2.3 MHz (dBc) | floor (dBc) | run |
|---|---|---|---|---|---|
| 25 | 11.3 | -88.76 | -88.76 | -147.5 | two_tone_high_0025 |
| 50 | 22.59 | -76.70 | -76.70 | -141.7 | two_tone_high_0050 |
| 100 | 45.11 | -64.63 | -64.63 | -136.3 | two_tone_high_0100 |
| 150 | 67.52 | -57.55 | -57.54 | -133.7 | two_tone_high_0150 |
| 300 | 133.4 | -45.27 | -45.26 | -130.7 | two_tone_high_0300 |
| 600 | 253.2 | -32.29 | -32.28 | -124.8 | two_tone_high_0600 |
| 1000 | 362.4 | -21.26 | -21.26 | -96.7 | two_tone_high_1000 |

IIP3 = 4.12 Vppd per tone and OIP3 = 1.85 Vppd per tone, from the points at 25, 50, 100, 150, 300 mVppd.

## Numerical floor

Every transient uses reltol 1e-4, vntol 1e-7, abstol 1e-13 and a largest step equal to the sampling step, 0.5 ns as in bench hd3 (0.25 ns for the multitone). The smallest amplitude of the low range's two-tone and model HD3 sweeps was run again at half the step. The floor is the largest bin that holds no product (up to the seventh order for two tones, the ninth harmonic for one tone), and its median shows the solver's own level.

| record | figure at the step (dBc) | at half the step (dBc) | largest free bin (dBc) | median free bin (dBc) | runs |
|---|---|---|---|---|---|
| two-tone, IM3 | -88.66 | -88.66 | -197.5 | -198.2 | two_tone_low_0025, two_tone_low_0025_half_step |
| one tone, HD3 | -85.85 | -85.85 | -178.6 | -178.6 | hd3_model_low_0050, hd3_model_low_0050_half_step |

The smallest IM3 and HD3 lie 109 and 93 dB above the largest free bin, and halving the step moves them by at most 0.001 dB, so every figure here is well clear of the numerical floor.

## HD3 against amplitude

One tone at 2 MHz, as bench hd3 (deck benches/records/hd3.sp): 1 us to settle, then 8 periods (4 us) resampled at 0.5 ns. HD3 is taken by vireo_meas.spectrum.hd_figures. The transistor runs repeat the sweep on the transistor netlist around -40 dBc. Their 300 mVppd point in the low range is the configuration of bench hd3, so it checks this deck against the bench.

| amplitude (mVppd) | model, low (dBc) | model, high (dBc) | transistors, low (dBc) | transistors, high (dBc) |
|---|---|---|---|---|
| 50 | -85.85 | -86.25 |  |  |
| 100 | -73.80 | -74.14 |  |  |
| 200 | -61.74 | -62.03 |  |  |
| 300 | -54.65 | -54.93 | -53.95 | -54.22 |
| 400 | -49.60 | -49.86 |  |  |
| 500 | -45.65 | -45.89 | -43.98 | -44.14 |
| 600 | -42.39 | -42.60 | -40.00 | -40.08 |
| 700 | -39.60 | -39.79 | -36.30 | -36.31 |
| 800 | -37.16 | -37.31 |  |  |
| 900 |  |  | -29.22 | -29.08 |
| 1000 | -32.97 | -33.05 |  |  |
| 1400 | -26.29 | -26.19 |  |  |
| 2000 | -18.09 | -17.78 |  |  |

Runs hd3_<netlist>_<range>_<mVppd>.

- model, low range: HD3 reaches -40 dBc at 685 mVppd (interpolated linearly in dB against log amplitude).
- model, high range: HD3 reaches -40 dBc at 692 mVppd (interpolated linearly in dB against log amplitude).
- transistors, low range: HD3 reaches -40 dBc at 600 mVppd (interpolated linearly in dB against log amplitude).
- transistors, high range: HD3 reaches -40 dBc at 602 mVppd (interpolated linearly in dB against log amplitude).

At 300 mVppd in the low range the model gives -54.65 dBc and the transistors -53.95 dBc (bench hd3), 0.7 dB apart.
The records deck on the transistor netlist gives -53.95 dBc there, the bench's figure.
Over the transistor runs the model's HD3 less the transistors' at the same amplitude and range is -3.5 to -0.7 dB. The model's only nonlinearity is gm3, fitted on one cell over +-0.2 V of differential input, while the followers and CMFB amplifiers in both netlists are transistors.

## Multitone

20 tones on odd bins of a 25 kHz grid, spaced evenly in log f from 0.525 to 60.025 MHz, with phases drawn uniformly from numpy's default generator with seed 7 (vireo_meas.records.tone_plan). Each tone is 20.92 mVppd, so the composite swings 300 mVppd at the source and its crest factor is 4.53. Deck benches/records/multitone.sp lets the response settle for 2 us and records 40 us at 0.25 ns. Each tone's gain is its output amplitude over its source amplitude in the same record, and the reference is the model filter's ac response (deck benches/records/ac.sp, runs ac_low and ac_high). Odd bins put every second-order product on an even bin. The intermodulation floor is read on the bins between the lowest tone and the corner that hold no tone, against the rms of the in-band tones.

| tone (MHz) | low: gain (dB) | low: ac (dB) | high: gain (dB) | high: ac (dB) |
|---|---|---|---|---|
| 0.525 | -6.906 | -6.895 | -6.905 | -6.894 |
| 0.625 | -6.907 | -6.896 | -6.906 | -6.894 |
| 0.825 | -6.908 | -6.897 | -6.905 | -6.895 |
| 1.075 | -6.908 | -6.899 | -6.904 | -6.895 |
| 1.375 | -6.912 | -6.902 | -6.906 | -6.896 |
| 1.775 | -6.918 | -6.907 | -6.908 | -6.898 |
| 2.275 | -6.922 | -6.913 | -6.909 | -6.900 |
| 2.925 | -6.934 | -6.923 | -6.914 | -6.904 |
| 3.775 | -6.949 | -6.940 | -6.919 | -6.910 |
| 4.825 | -6.994 | -6.982 | -6.929 | -6.918 |
| 6.225 | -7.186 | -7.177 | -6.939 | -6.930 |
| 7.975 | -8.054 | -8.042 | -6.961 | -6.950 |
| 10.275 | -10.932 | -10.917 | -7.021 | -7.011 |
| 13.225 | -16.224 | -16.208 | -7.299 | -7.290 |
| 17.025 | -22.637 | -22.619 | -8.527 | -8.518 |
| 21.875 | -29.249 | -29.231 | -12.025 | -12.017 |
| 28.175 | -35.955 | -35.936 | -17.764 | -17.755 |
| 36.225 | -42.619 | -42.597 | -24.303 | -24.291 |
| 46.625 | -49.333 | -49.306 | -31.060 | -31.043 |
| 60.025 | -56.105 | -56.070 | -37.885 | -37.860 |

| range | corner (MHz) | passband spread (dB) | largest deviation from ac, below / above the corner (dB) | top tone below the lowest, tones / ac (dB) | in-band IM, largest bin (dBc) | in-band IM, rms (dBc) | run |
|---|---|---|---|---|---|---|---|
| low | 9.618 | 1.15 | 0.012 / 0.035 | 49.20 / 49.18 | -65.9 | -76.6 | multitone_low, ac_low |
| high | 19.265 | 1.62 | 0.012 / 0.025 | 30.98 / 30.97 | -66.3 | -78.2 | multitone_high, ac_high |

The corner is the model filter's, from its ac run. The passband spread is the largest less the smallest gain of the tones below the corner.

![multitone spectrum](plots/records_multitone_tt.png)

## Dynamic range and figure of merit

DR = 20 log10(largest input at HD3 = -40 dBc, rms / integrated input noise, rms). The noise is bench noise's vn_low_uv and vn_high_uv: the filter's own noise from .noise on the transistors, with the source resistors noiseless, referred to the differential source and integrated from 10 kHz to the corner of the same run. The figure of merit is P / (N fc DR) with N = 3, fc that corner, P the supply current idd_<range>_ma of bench tran times 1.8 V, and DR as a linear power ratio, so it is in joules. The model row uses the model's HD3 with the transistors' noise and power, the transistor row the transistors' throughout.

| HD3 from | range | input at -40 dBc (mVppd) | rms (mV) | noise (uVrms) | fc (MHz) | idd (mA) | DR (dB) | FOM (aJ) |
|---|---|---|---|---|---|---|---|---|
| model | low | 685 | 242.1 | 229.1 | 9.596 | 1.928 | 60.5 | 108.01 |
| model | high | 692 | 244.6 | 303.4 | 19.188 | 1.928 | 58.1 | 92.72 |
| transistors | low | 600 | 212.1 | 229.1 | 9.596 | 1.928 | 59.3 | 140.71 |
| transistors | high | 602 | 212.9 | 303.4 | 19.188 | 1.928 | 56.9 | 122.46 |

Runs: hd3_<netlist>_<range>_*, signoff_noise, signoff_tran.

## Runs

Run folders are under build/records/ (not committed). The ngspice runs were made one at a time, each on one thread.

| run | deck | netlist | what | time (s) | result |
|---|---|---|---|---|---|
| signoff_model | bench model (signoff/vireo_ladder.toml) | transistors and model | signoff sim signoff/vireo_ladder.toml model --corner tt -j 1 --samples 0 | 9 | pass |
| signoff_hd3 | bench hd3 (signoff/vireo_ladder.toml) | transistors | signoff sim signoff/vireo_ladder.toml hd3 --corner tt -j 1 --samples 0 | 37 | pass |
| signoff_noise | bench noise (signoff/vireo_ladder.toml) | transistors | signoff sim signoff/vireo_ladder.toml noise --corner tt -j 1 --samples 0 | 6 | pass |
| signoff_tran | bench tran (signoff/vireo_ladder.toml) | transistors | signoff sim signoff/vireo_ladder.toml tran --corner tt -j 1 --samples 0 | 93 | pass |
| two_tone_low_0025 | benches/records/two_tone.sp | model | two tones of 25 mVppd each, low range | 12 | pass |
| two_tone_low_0050 | benches/records/two_tone.sp | model | two tones of 50 mVppd each, low range | 9 | pass |
| two_tone_low_0100 | benches/records/two_tone.sp | model | two tones of 100 mVppd each, low range | 9 | pass |
| two_tone_low_0150 | benches/records/two_tone.sp | model | two tones of 150 mVppd each, low range | 10 | pass |
| two_tone_low_0200 | benches/records/two_tone.sp | model | two tones of 200 mVppd each, low range | 10 | pass |
| two_tone_low_0300 | benches/records/two_tone.sp | model | two tones of 300 mVppd each, low range | 10 | pass |
| two_tone_low_0400 | benches/records/two_tone.sp | model | two tones of 400 mVppd each, low range | 9 | pass |
| two_tone_low_0600 | benches/records/two_tone.sp | model | two tones of 600 mVppd each, low range | 10 | pass |
| two_tone_low_0800 | benches/records/two_tone.sp | model | two tones of 800 mVppd each, low range | 10 | pass |
| two_tone_low_1000 | benches/records/two_tone.sp | model | two tones of 1000 mVppd each, low range | 9 | pass |
| two_tone_high_0025 | benches/records/two_tone.sp | model | two tones of 25 mVppd each, high range | 9 | pass |
| two_tone_high_0050 | benches/records/two_tone.sp | model | two tones of 50 mVppd each, high range | 10 | pass |
| two_tone_high_0100 | benches/records/two_tone.sp | model | two tones of 100 mVppd each, high range | 10 | pass |
| two_tone_high_0150 | benches/records/two_tone.sp | model | two tones of 150 mVppd each, high range | 10 | pass |
| two_tone_high_0300 | benches/records/two_tone.sp | model | two tones of 300 mVppd each, high range | 9 | pass |
| two_tone_high_0600 | benches/records/two_tone.sp | model | two tones of 600 mVppd each, high range | 9 | pass |
| two_tone_high_1000 | benches/records/two_tone.sp | model | two tones of 1000 mVppd each, high range | 10 | pass |
| two_tone_low_0025_half_step | benches/records/two_tone.sp | model | two tones of 25 mVppd each, low range, step 0.25 ns | 18 | pass |
| hd3_model_low_0050 | benches/records/hd3.sp | model | one tone of 50 mVppd, low range | 4 | pass |
| hd3_model_low_0100 | benches/records/hd3.sp | model | one tone of 100 mVppd, low range | 4 | pass |
| hd3_model_low_0200 | benches/records/hd3.sp | model | one tone of 200 mVppd, low range | 4 | pass |
| hd3_model_low_0300 | benches/records/hd3.sp | model | one tone of 300 mVppd, low range | 4 | pass |
| hd3_model_low_0400 | benches/records/hd3.sp | model | one tone of 400 mVppd, low range | 4 | pass |
| hd3_model_low_0500 | benches/records/hd3.sp | model | one tone of 500 mVppd, low range | 4 | pass |
| hd3_model_low_0600 | benches/records/hd3.sp | model | one tone of 600 mVppd, low range | 5 | pass |
| hd3_model_low_0700 | benches/records/hd3.sp | model | one tone of 700 mVppd, low range | 4 | pass |
| hd3_model_low_0800 | benches/records/hd3.sp | model | one tone of 800 mVppd, low range | 4 | pass |
| hd3_model_low_1000 | benches/records/hd3.sp | model | one tone of 1000 mVppd, low range | 5 | pass |
| hd3_model_low_1400 | benches/records/hd3.sp | model | one tone of 1400 mVppd, low range | 4 | pass |
| hd3_model_low_2000 | benches/records/hd3.sp | model | one tone of 2000 mVppd, low range | 4 | pass |
| hd3_model_high_0050 | benches/records/hd3.sp | model | one tone of 50 mVppd, high range | 4 | pass |
| hd3_model_high_0100 | benches/records/hd3.sp | model | one tone of 100 mVppd, high range | 4 | pass |
| hd3_model_high_0200 | benches/records/hd3.sp | model | one tone of 200 mVppd, high range | 4 | pass |
| hd3_model_high_0300 | benches/records/hd3.sp | model | one tone of 300 mVppd, high range | 4 | pass |
| hd3_model_high_0400 | benches/records/hd3.sp | model | one tone of 400 mVppd, high range | 4 | pass |
| hd3_model_high_0500 | benches/records/hd3.sp | model | one tone of 500 mVppd, high range | 4 | pass |
| hd3_model_high_0600 | benches/records/hd3.sp | model | one tone of 600 mVppd, high range | 5 | pass |
| hd3_model_high_0700 | benches/records/hd3.sp | model | one tone of 700 mVppd, high range | 5 | pass |
| hd3_model_high_0800 | benches/records/hd3.sp | model | one tone of 800 mVppd, high range | 5 | pass |
| hd3_model_high_1000 | benches/records/hd3.sp | model | one tone of 1000 mVppd, high range | 4 | pass |
| hd3_model_high_1400 | benches/records/hd3.sp | model | one tone of 1400 mVppd, high range | 5 | pass |
| hd3_model_high_2000 | benches/records/hd3.sp | model | one tone of 2000 mVppd, high range | 4 | pass |
| hd3_transistors_low_0300 | benches/records/hd3.sp | transistors | one tone of 300 mVppd, low range | 38 | pass |
| hd3_transistors_low_0500 | benches/records/hd3.sp | transistors | one tone of 500 mVppd, low range | 49 | pass |
| hd3_transistors_low_0600 | benches/records/hd3.sp | transistors | one tone of 600 mVppd, low range | 56 | pass |
| hd3_transistors_low_0700 | benches/records/hd3.sp | transistors | one tone of 700 mVppd, low range | 70 | pass |
| hd3_transistors_low_0900 | benches/records/hd3.sp | transistors | one tone of 900 mVppd, low range | 71 | pass |
| hd3_transistors_high_0300 | benches/records/hd3.sp | transistors | one tone of 300 mVppd, high range | 74 | pass |
| hd3_transistors_high_0500 | benches/records/hd3.sp | transistors | one tone of 500 mVppd, high range | 64 | pass |
| hd3_transistors_high_0600 | benches/records/hd3.sp | transistors | one tone of 600 mVppd, high range | 57 | pass |
| hd3_transistors_high_0700 | benches/records/hd3.sp | transistors | one tone of 700 mVppd, high range | 61 | pass |
| hd3_transistors_high_0900 | benches/records/hd3.sp | transistors | one tone of 900 mVppd, high range | 49 | pass |
| hd3_model_low_0050_half_step | benches/records/hd3.sp | model | one tone of 50 mVppd, low range, step 0.25 ns | 9 | pass |
| ac_low | benches/records/ac.sp | model | small-signal response, low range | 1 | pass |
| multitone_low | benches/records/multitone.sp | model | 20 tones, low range | 77 | pass |
| ac_high | benches/records/ac.sp | model | small-signal response, high range | 1 | pass |
| multitone_high | benches/records/multitone.sp | model | 20 tones, high range | 87 | pass |
