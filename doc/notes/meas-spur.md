# Spur window and figure resolution

A copy of the spur measurement with a flat (rectangular) window over the phase error was run through `make -C meas test`. On a clock whose frequency was still settling, with a quadratic phase of 2 rad across the 800 ns window and modulations of beta = 0.002 at 50 MHz and 0.001 at 100 MHz, it read spur_50_dbc = -61.8 and spur_100_dbc = -66.8 against -60.0 and -66.0. The straight-line fit removes a constant frequency error but not a drifting one, and the drift leaked into the spur bins. A Hann window over the edge times, with its gain removed, reads both within 0.5 dB in the same test, so it is used.

Two test tolerances were first set tighter than the tool can report. A 40 % clock averaged over 20 whole cycles read mean = 0.719987 against 0.72, because the trapezoidal rule cuts the corners of edges that fall between uneven samples. A time ramp averaged to about 0.0106 missed a 1e-9 tolerance because figures carry six significant digits. The tests now use a tolerance of 1e-4 and a ramp scaled to about 10.
