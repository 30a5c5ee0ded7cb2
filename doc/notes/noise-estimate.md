# Random-jitter estimate

The random jitter of elkdroopclock is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's impulse sensitivity function (ISF) and the device noise are simulated separately and combined as in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). benches/noise.sh runs the decks and writes `noise_params.txt`. build/bin/jitter (model/jitter.cpp) carries each source through the loop's transfers and integrates the output phase noise from 10 kHz to 25 MHz. No figure here comes from a noisy transient.

## Ring impulse sensitivity

The ring runs with its bias, div16, outdiv at divide-by-1, outbuf and 100 fF, as in the ring bench, at vctrl = vdda/2. The band is the one nearest 800 MHz, found by successive approximation as in the loop bench, or given as `NOISE_BAND`. One transient at 200 steps a cycle (trap) carries 24 charge kicks of 2 fC into n1 from a bench current source. The kicks are three cycles apart and each lands 1/24 of a cycle later than the one before. The ring settles within one cycle of a kick (the period after the kicked cycle matches an unkicked run to 0.002 ps), so the clean cycle before a kick and the clean cycle before the next kick give the local period. The kick's phase shift is the crossing time of n1 against that period.

The sensitivity is kept as h(θ) = Δφ/Δq in rad/C, with θ taken from the rising mid-swing crossing of n1. The usual normalised ISF is Γ(θ) = q_max h(θ), where q_max is the node capacitance times the swing of n1. The node capacitance is the imaginary part of n1's admittance at the oscillation frequency, averaged over the frozen phases below. q_max cancels in the phase noise and serves only to report Γ_rms and Γ_dc.

## Device noise at frozen phases

Twelve phases of the last clean cycle of the same transient are frozen. Every internal node of the ring subcircuit is read from the netlist, so a new ring needs no change to the script. In the .noise deck n2 and n3 are held by ideal sources at their transient voltages, which also keeps the other two stages' noise out. Every other ring node is held through 1 GH, a short at DC and open at every noise frequency, so the devices sit at the cycle's own bias while n1 and its slice nodes are free. A current source into n1 gives the noise referred to a current into n1, from 1 kHz to 10 GHz, with every device's contribution kept apart. The deck runs without KLU, because KLU breaks .noise.

## Ring phase noise

The white part at each phase is read at the oscillation frequency, where the first harmonic of the ISF folds it down. At tt the density varies by 1.1 to 1.4 times from 100 MHz to 3 GHz and rises above that, where the fine-slice switches reach n1 through their MIM capacitors.

The flicker of one device is one process whose level follows that device's bias over the cycle. Its ISF-weighted amplitude is therefore averaged over the cycle first, and the devices then add in power. Adding the phases' total densities instead would let the NMOS and PMOS flicker cancel against each other through the sign of the ISF, which they cannot do because they are uncorrelated. The sum is fitted as a power of frequency from 10 kHz to 1 MHz, because the lvt devices fall faster than 1/f.

| quantity | expression |
|---|---|
| white term W | mean over θ of h(θ)² S(θ, f_osc) |
| flicker term E(f) | sum over devices d of (mean over θ of h(θ) √S_d(θ, f))², fitted as E(1 MHz) (1 MHz/f)^γ |
| free-running ring, one-sided | S_φ(f) = 3 (W + E(f)) / (2πf)² |
| phase noise | L(f) = S_φ(f) / 2 |
| corner f_c of the 1/f^(2+γ) part | E(f_c) = W |

The three nodes add as equal and uncorrelated.

## Receiver, detector and filter

The receiver and the detector pass edges, so their noise is taken as edge jitter. For each switching node (the Schmitt node and ref_clk in ref_rx, the XNOR node and pd_out in xor_pd) the static noise voltage, integrated from 1 kHz to 100 GHz and averaged over both output levels, is divided by the slew at the crossing. The receiver is driven through 50 ohm and 1 pF with 200 ps edges and loaded by xor_pd and the filter. Edge jitter σ on both edges of the reference folds into white phase noise of (2π f_ref)² σ² / f_ref at the reference. The detector's output noise between edges is read by .noise at pd_out with the filter attached, fitted as A + B/f and referred to phase through Kpd. The filter resistors' noise is 4kTR of R1 and R2, with the kit's resistor noise at low frequency recorded for comparison as `vctrl_resistor_noise_v2_hz`.

## Loop

jitter forms the open loop L(s) = Kpd H(s) 2π Kvco e^{-sτ} / (N s), where H(s) is the RC-RC ladder driven through the detector's output resistance and τ is the divider delay. The ring's noise reaches the output through 1/(1 + L). The receiver and the detector reach it through N L/(1 + L), and the resistors through the ladder, 2π Kvco/s and 1/(1 + L). The ring's phase noise is scaled from its measured frequency to N f_ref, and the output phase noise by (f_out / N f_ref)². Each source is integrated on 400 points a decade, and rj = √(2 ∫ L(f) df) / (2π f_out).

## Parameters

`noise_params.txt` holds `name = value` lines and two comment lines that mark it as an estimate.

| name | unit | meaning |
|---|---|---|
| temp_k | K | corner temperature |
| ring_band, ring_freq_hz | , Hz | band and frequency of the ring at vdda/2 |
| gamma_rms, gamma_dc | | ISF, plain cycle averages |
| ring_node_cap_f, ring_qmax_c | F, C | node capacitance and q_max |
| ring_node_white_a2_hz | A²/Hz | noise current into n1 at the oscillation frequency, ISF-weighted cycle average |
| ring_node_flicker_corner_hz | Hz | where the cycle-mean noise current into n1 is twice its level at 100 MHz |
| ring_white_dbc_hz_at_1mhz | dBc/Hz | white part of the free-running ring at 1 MHz |
| ring_flicker_corner_hz, ring_flicker_exponent | Hz, | f_c and γ of the free-running ring |
| ring_l1mhz_dbc_hz | dBc/Hz | free-running ring at 1 MHz |
| ref_edge_jitter_s, pd_edge_jitter_s | s | edge jitter of ref_rx and xor_pd |
| pd_noise_v2_hz, pd_flicker_corner_hz | V²/Hz, Hz | detector output noise between edges |
| vctrl_resistor_noise_v2_hz | V²/Hz | filter noise at vctrl with its input grounded |

jitter reads `build/bin/jitter NOISE_PARAMS LOOP_PARAMS [PSD_OUT]`. It prints rj_ps, rj_ring_ps, rj_ref_ps, rj_pd_ps, rj_filter_ps and the ring at 1 MHz, free-running and closed loop, after a comment line that marks them as an estimate. PSD_OUT gets the offset and each source's output phase noise in dBc/Hz. A missing file, a missing or repeated entry, a garbled or non-finite number, or a non-finite integral ends the run with a non-zero exit and no figure. `make jitter-test` checks white ring noise, reference edge jitter and filter resistor noise through a first-order loop against their closed-form integrals, the effect of the divider delay, and the inputs that must fail (tests/cases/jitter).

## Results

The figures below come from the schematic, through development headers with the signoff corners' models, temperature and supplies, on the netlist of lvt inverters and staggered fine slices. rj uses the fixed loop of the plot (Kvco 40 MHz/V, the filter of spice/lpf.spice with 440 ohm of detector, no divider delay) with Kpd 0.573, 0.544 and 0.602 V/rad at tt, ss and ff, until the model bench supplies each corner's lock point.

| figure | tt | ss | ff |
|---|---|---|---|
| band at vdda/2 nearest 800 MHz | 27 (805.9 MHz) | 8 (811.3 MHz) | 55 (804.9 MHz) |
| Γ_rms, Γ_dc | 0.996, 0.066 | 0.970, 0.055 | 1.005, 0.052 |
| ring white part at 1 MHz (dBc/Hz) | -114.3 | -111.9 | -116.2 |
| ring 1/f^(2+γ) corner (MHz), γ | 2.83, 1.19 | 1.95, 1.19 | 3.67, 1.19 |
| free-running ring at 1 MHz (dBc/Hz) | -107.8 | -106.8 | -108.6 |
| ref_rx, xor_pd edge jitter (fs) | 29, 40 | 46, 67 | 18, 24 |
| detector output noise (V²/Hz) | 5.9e-18 | 1.1e-17 | 3.2e-18 |
| rj_ring, rj_filter (ps) | 2.07, 0.32 | 2.34, 0.38 | 1.85, 0.27 |
| rj_ref, rj_pd (ps) | 0.006, 0.023 | 0.010, 0.032 | 0.004, 0.016 |
| rj, 10 kHz to 25 MHz (ps rms) | 2.09 | 2.37 | 1.87 |
| noise.sh run time, search included (s) | 82 | 73 | 98 |

The estimate is under the specification's 12 ps at every corner and under the 9 ps stretch row at tt. The ring meets the plan's -98 dBc/Hz at 1 MHz with 9 dB or more to spare at every corner, but its corner is above the plan's 2 MHz at tt and ff. At every corner 95% of the ISF-weighted flicker at 100 kHz comes from the lvt NMOS of the kicked stage (xn1) and 5% from its two PMOS (the run folder's `flicker_devices.txt` lists every device). A larger NMOS area would lower the corner. The run times were taken with several other simulations sharing the machine.

doc/plots/phase_noise_tt.png shows the output phase noise by source at tt. Its generator is doc/plots/make_phase_noise.sh.

## Cross-check

With `NOISE_CHECK=1`, noise.sh also injects a seeded white current of 1e-19 A²/Hz into n1 (a PWL of 100 samples a cycle) and runs 240 cycles at 200 steps a cycle. The period jitter, taken from differences of successive periods to remove the bias's slow drift, must match mean(h²) (S/2) T³ / 4π². At tt (band 26, schematic) it measured 1.249 ps against 1.269 ps predicted, and 1.596 ps against 1.565 ps on the earlier ring of regular-threshold inverters. The statistical spread of 240 periods is about 5%. This checks the ISF's scale and the white-noise expression. It does not check the .noise side or the cyclostationary weighting. The check takes about five minutes and is not part of the model bench.

Resolution was checked once at tt (band 26, schematic). 48 kicks and 24 frozen phases gave -107.80 dBc/Hz at 1 MHz, a 2.79 MHz corner and 2.080 ps, against -107.79 dBc/Hz, 2.79 MHz and 2.081 ps with 24 kicks and 12 phases.

The header and the bias reach the ring through vr, which is common to the three stages and is not in the per-node sum. One scratch run at tt (band 26, schematic) put its size. A DC current of ±100 µA into vr moves the ring by 9.9 GHz/A, and the noise current into vr with n1, n2 and n3 held is 4e-21 to 8e-21 A²/Hz at 100 kHz, mostly from the bias's diode and the PMOS pull-ups. Averaged over the 12 frozen phases (6.4e-21 A²/Hz) that gives -105 dBc/Hz at 100 kHz, 28 dB under the ring nodes' -77 dBc/Hz there, because the header runs near triode and holds vr stiff.

## Limits of the estimate

- The header and the bias enter only through each node's referred current. Their path through vr was checked once by hand, as above, and is not in the script.
- div16, outdiv and outbuf add no noise to the estimate.
- The edge jitter of ref_rx and xor_pd uses static noise over slew, so it is good to an order of magnitude. Both stay more than a hundred times below the ring's contribution.
- The ring is measured at one band and at vdda/2 only.
