# Loop model

The model is an event-driven simulator of the whole loop, built around the Verilated control logic (`elkdroopclock_ctrl`). Between events every analog quantity follows a known law, so the simulator jumps from one event to the next without a time step.

## Loop

| quantity | model |
|---|---|
| detector | output at `pd_high_v` while ref XOR div is true and at `pd_low_v` otherwise, through `rpd_ohm`; hold forces the ref input low |
| filter | ladder of R1, C1, R2, C2 driven through `rpd_ohm`, advanced in closed form between events (two real poles) |
| ring | frequency interpolated from the band table (monotone cubic over the seven points, linear beyond them), scaled by the band's supply sensitivity |
| ring phase | integral of the frequency along the exact vctrl trajectory, solved for each ring edge by Gauss-Legendre sub-steps and a root find |
| dividers | div toggles every 8 ring edges and div4 every 2, each after its measured delay |
| window comparator | lo and hi set and cleared at their own thresholds, so the measured hysteresis is kept |
| output divider | /1, /2, /4 and code 11 (output low); a new select takes effect at a ring edge while the output is low |

Events are reference edges, ring rising edges, the delayed divider edges, detector transitions, window crossings and the corners of a vcore ramp or droop. The logic sees clk_ref, clk_div and div4 edges and is evaluated at each of them.

## Sample skew

In the routed logic the phase-pattern flops (the first stages of div_rise_sync and div_fall_sync) see clk_ref later than the detector does, and clk_div later than the divider drives it. The sample skew s is the clk_ref arrival at those flops minus the clk_div arrival at their D pins, so the flops sample clk_div at t + s for a reference edge at t. The model applies s to the logic's own copies of the clock inputs and leaves the detector's untouched. A positive s delays the logic's clk_ref by s, and a negative s delays its clk_div and div4 by -s. Both are events of the model, so the samples are exact for any s. With s > 0 the logic's outputs (band, hold, ring enable) also follow the reference edge by s, as they do behind a real clock tree.

The clock-tree file that the logic's flow writes gives s in ns over the slow and fast corners. Blank lines and text after `#` are ignored, and every other line must read `name = value`.

| name | meaning |
|---|---|
| `sample_skew_min_ns` | least sample skew |
| `sample_skew_max_ns` | greatest sample skew |

Other names are read and not used. `read_clock_tree` throws on a missing file, a missing or repeated name, a garbled line or value, and a least skew above the greatest.

The linearised loop gives bandwidth and phase margin at a lock point. The open loop is

L(s) = Kpd 2 pi Kvco H(s) e^(-s tau) / (N s)

with Kpd = (pd_high_v - pd_low_v) / pi, Kvco the slope of the band's curve at the lock point's vctrl, H(s) the ladder with the detector's resistance in series with R1, tau the divider delay and N = 16. The bandwidth is the -3 dB frequency of N L / (1 + L), and the phase margin is taken where |L| = 1.

## Parameter file

A parameter file holds every figure of one corner. Blank lines and text after `#` are ignored. Scalar entries are lines `name = value` in SI units, and each must appear exactly once.

| name | meaning |
|---|---|
| `vdda_v`, `vcore_v` | rails at which the figures were taken |
| `pd_high_v`, `pd_low_v` | detector output levels into the filter |
| `rpd_ohm` | detector output resistance |
| `r1_ohm`, `c1_f`, `r2_ohm`, `c2_f` | ladder fitted to the filter's AC response |
| `div_delay_s`, `div4_delay_s` | ring rising edge to div and div4 edge |
| `lo_on_v`, `lo_off_v` | lo is asserted when vctrl falls below `lo_on_v` and released above `lo_off_v` |
| `hi_on_v`, `hi_off_v` | hi is asserted when vctrl rises above `hi_on_v` and released below `hi_off_v` |

The band table has one line for each code that was measured:

```
band CODE F1 F2 F3 F4 F5 F6 F7
```

F1 to F7 are the ring frequency in Hz at vctrl of 1/6, 1/4, 3/8, 1/2, 5/8, 3/4 and 5/6 of `vdda_v`. The model bench writes all 64 codes, and its cases refuse a table with fewer. The loop bench writes only the code that its search found. Using a code that is not in the table is an error. Supply sensitivity is given for one or more codes:

```
vcore_sens CODE VALUE
```

VALUE is (df/f)/dvcore in 1/V, taken at vctrl = vdda/2 from vcore and 90 mV below it. Codes between two entries are interpolated linearly, and codes beyond the outermost entries take the nearest one. The model scales the whole curve of a band by 1 + VALUE (vcore - `vcore_v`).

`read_params` throws on a missing, repeated, unknown or garbled entry, a band line with other than seven positive frequencies, a file with no band or no `vcore_sens` line, or threshold pairs in the wrong order (`lo_on_v` above `lo_off_v`, `hi_off_v` above `hi_on_v`).

## Programs

`make model` builds the Verilated logic, the library (`build/model/libelk.a`), the model bench's program `build/bin/elkmodel` and the noise program `build/bin/jitter`. `make -C model test` runs the analog unit tests. A program that drives `elk::Loop` includes `model/loop.h` and links `build/model/libelk.a` with `-pthread`, since the archive also holds the Verilated logic and its runtime.

| command | output |
|---|---|
| `elkmodel cases PARAMS CLOCK_TREE` | the figures of the model bench (below) |
| `elkmodel loop-params PARAMS` | the linearised loop at its own 800 MHz lock from a 50 MHz reference, in the form that `jitter` reads |
| `elkmodel step PARAMS BAND WAVE [OUT]` | the model from the start of a transistor run (`v(ref_clk)`, `v(div_clk)`, `v(vctrl)`) with the logic bypassed, and `step_error_pct` |
| `elkmodel fit-lpf AC_FILE` | R1, C1, R2, C2 fitted to the filter's transfer and input impedance, and the rms misfit |
| `elkmodel band-table WINDOWS VCORE_WINDOWS DIR VCORE` | band and `vcore_sens` lines from the ring sweep's windows |
| `elkmodel divider-delay WAVE CK_LEVEL DIV_LEVEL FROM TO` | mean delay from a ring rise to each div and div4 edge |

The divider delay is taken from the nearest earlier ring rise, so it is known only modulo a ring period. That shifts no edge of the model in steady state.

## Cases

Each lock case starts with rst_n and pg high and en low, writes the preset band, raises en and runs until the lock flag is set, for at most 30 us. The flag must then hold for 2 us with no slip, so a lock on a wrong count or a slipping phase is a miss. Lock time is measured by `meas::lock_time` on the model's record of en and locked. The reference has 45% duty in every case but the skew cases.

Which end of the skew moves a sample nearer a clk_div edge depends on the lock phase and the duty, so the lock matrix, the droop cases and the rail drift run at `sample_skew_max_ns`, and the skew cases take both ends of the skew. Eight of them lock from the matrix's preset and reference at its lock points of lowest and highest vctrl, with 45% and 55% duty, and must then keep the flag with no drop or slip for 256 reference cycles. Because the band search runs in every case, a case can settle in the next band rather than at the matrix's lock point, and the stderr line gives the band and vctrl that it reached. The other two are the rail drift at each end of the skew, which must end locked with no drop or slip. The rail drift is the case that can fail, because its band steps sweep the lock phase over the guarded window. A steady lock reads the same phase pattern at every cycle even with a sample picoseconds from a clk_div edge, since the model has no jitter and no flop aperture.

| figure | meaning |
|---|---|
| `lock_cases`, `lock_misses` | presets 0, 8, ..., 56, 63 against 44 to 56 MHz in 0.25 MHz steps |
| `lock_time_max_us` | longest time from en to the lock flag |
| `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` | linearised loop at every lock point reached |
| `kvco_lock_min_mhz_per_v`, `kvco_lock_max_mhz_per_v` | oscillator gain at those lock points |
| `lock_phase_min_deg`, `lock_phase_max_deg` | detector phase at lock, folded into 0 to 180 degrees |
| `lock_vctrl_min_v`, `lock_vctrl_max_v` | vctrl at lock, averaged over 20 reference periods |
| `skew_cases`, `skew_misses` | the ten skew cases, and those that do not lock or do not hold |
| `droop_slips` | slips through a 90 mV, 100 ns droop with 2 ns edges, summed over three lock points: the centre of the 50 MHz band and the lock points with the lowest and highest vctrl |
| `droop_slips_centre` | the same at the band centre alone |
| `droop_searches` | searches started by those droops |
| `droop_relock_max_us`, `droop_relocked` | time from the end of a droop to the lock flag, and whether every case holds lock 5 us after it |
| `rail_drift_lock_drops`, `rail_drift_slips`, `rail_drift_band_steps`, `rail_drift_locked` | locked at 800 MHz with vcore at 1.71 V, then vcore ramped to 1.89 V over 50 us and back over 50 us |

The stderr of `cases` names every miss, the lock points of the least and greatest bandwidth, and each skew case with its band, vctrl, lock phase, the nearest clk_div edge to a sample and whether it held.
