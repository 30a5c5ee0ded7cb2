# Spur window and figure resolution

A copy of the spur measurement with a flat (rectangular) window over the phase error was run through `make -C meas test`. On a clock whose frequency was still settling, with a quadratic phase of 2 rad across the 800 ns window and modulations of beta = 0.002 at 50 MHz and 0.001 at 100 MHz, it read spur_50_dbc = -61.8 and spur_100_dbc = -66.8 against -60.0 and -66.0. The straight-line fit removes a constant frequency error but not a drifting one, and the drift leaked into the spur bins. A Hann window over the edge times, with its gain removed, reads both within 0.5 dB in the same test, so it is used.

Two test tolerances were first set tighter than the tool can report. A 40 % clock averaged over 20 whole cycles read mean = 0.719987 against 0.72, because the trapezoidal rule cuts the corners of edges that fall between uneven samples. A time ramp averaged to about 0.0106 missed a 1e-9 tolerance because figures carry six significant digits. The tests now use a tolerance of 1e-4 and a ramp scaled to about 10.

## Spread over windows

The loop bench reads the spurs with `meas spur_windows` over four windows of ten divider cycles (200 ns) from 1 to 2 us. The row's figure is the worst window, and the spread to the best is printed beside it (spur_50_spread_db, spur_100_spread_db, spur_windows). In `make loop` from a fresh clone of commit ce28328 with this measurement (extracted ring, other blocks schematic, tt) the four windows read -44.7, -51.6, -58.6 and -52.9 dBc at 50 MHz and -53.4, -47.6, -51.2 and -52.2 dBc at 100 MHz, so spur_50_dbc = -44.7 with a spread of 13.9 dB and spur_100_dbc = -47.6 with 5.8 dB.

The same record was then read outside the bench.

| check | result |
|---|---|
| 50 MHz ripple on vctrl in each 200 ns window | 5.13 to 5.17 mV, and 7.80 to 7.81 mV at 100 MHz |
| spur expected from that ripple (band 23 at 42.8 MHz/V near 0.84 V) | -53.1 dBc |
| edges by a cubic through four samples, at 0.3, 0.5 and 0.7 of vcore | within 0.7 dB of the linear crossings in every window, same spread |
| 100 ns windows from 1.3 to 2 us | -52.5 to -53.6 dBc at a steady phase, but -56.6 dBc at 1.4 us |
| 100 ns windows from 1.0 to 1.3 us | -44.6 to -47.5 dBc |

The spread is therefore not the ripple, which holds steady, nor the edge interpolation in meas. The excess sits in the first 300 ns of the measured window, where the loop has not settled. There the divider's lead on the reference still moves by about 2.6 ps and the output's phase, after a straight-line fit, still bends by about 20 ps. Once it has settled, the spur agrees with the ripple within 1 dB. Through which path the settling adds modulation at the reference rate was not found. The row keeps the window from 1 to 2 us and takes its worst part, which is conservative.
