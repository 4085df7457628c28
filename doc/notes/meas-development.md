# vireo_meas: failures met while writing the measurement code

Each was found by the unit tests (`python3 -m pytest -q tests`) before any bench used the code.

| symptom | cause | fix |
|---|---|---|
| `TypeError: '<=' not supported between 'list' and 'int'` in `tran.tone_gain_db` | `fit_tones` returns (amplitudes, offset); the list of amplitudes was compared with 0 instead of the f1 entry | take `fit_tones(...)[0][0]`; "no tone" is an amplitude at or below 1 nV (`NO_TONE_V`) rather than exactly 0, which a least-squares fit of zeros never returns |
| the Nyquist test did not raise | the test record (20 MHz sampling, 6 MHz third harmonic) was below Nyquist: the code was right, the case was not | the case samples at 10 MHz, so the third harmonic of 2 MHz lies above Nyquist |
| the cmfb end-to-end test's margin window missed (76.4 deg, window 80-90 deg) | the expected margin was estimated by hand for a second pole at 200 MHz against fu about 50 MHz, forgetting its 14 deg of lag | expected values computed on a dense grid (fu 36.8 / 48.6 MHz, PM 47.5 / 76.4 deg) and asserted to 0.3 deg |
| the ratio of the ideal ladder read 2.0994 for a 2.1 scale in the command test | the -3 dB crossing is interpolated linearly in dB against log f; at 50 points a decade that is 0.03-0.08% off, depending on where the grid points fall | the test holds the ratio to 0.2% (the lock's ratio window is +-4%); the code is unchanged |

Not a failure but measured: the ideal scaled ladder's exact corner is 9.5600 MHz (root of |H| = DC - 3.0103 dB,
with the gain at 100 kHz as the reference); the plan's 9.557 MHz is 0.03% below it. With ngspice's own
`ac dec 50 100k 300meg` sweep of the passive ladder (checked once with a tiny deck, outside the tests),
`post ac` printed fc 9.5519 / 19.1037 MHz, ratio 2.000, attenuation 30.66 dB, DC gain -6.021 dB.
