# Droop, duty, outdiv and vwin benches: run time

The droop bench bisects the bands for the one whose period at mid window is at or just above 1.25 ns, with six probes of the ring alone, and then runs 40 ns with the droop at 30 ns. The duty bench times bands 0 and 63, picks the bands nearest 896 and 704 MHz and runs each for 50 ns, 16 mismatch samples a corner. outdiv and vwin run one transient each. Every figure below is user and system CPU time of `signoff sim signoff/elkdroopclock.toml BENCH` at one point with `-j 1`, on the extracted ring, on a machine shared with other simulations, where runs of the same deck vary by up to about 20%.

## Droop

div16 sits behind the ring's tap buffer and the droop bench reads only clk_out, so the tap is loaded by div16_input alone, with the first stage's clock gates and wire as 7 fF on ckd. The deck includes spice/div16.spice for the buffer, because signoff supplies only the cells that a deck instantiates. It drops the file's div16 and keeps div16_input.

Each probe now runs 9 ns in place of 16 ns. The time step is 25 ps either way, so a probe reads exactly as before wherever its fifth rising edge comes by 9 ns. A band with two periods under 2.5 ns rises for the fifth time by about 6 ns (5.8 to 5.9 ns in the droop run's own band with tt devices at 27, -40 and 125 C), so a probe without five rising edges by 9 ns is counted slow without a measure. The edges are counted on the vector, since a failed measure would void the run.

| point | band | stretch_pct before | stretch_pct after | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| tt | 23 | 10.0623 | 10.0624 | 32.7 | 15.6 |
| ss | 6 | 10.0537 | 10.0537 | 24.2 | 11.3 |
| ff | 49 | 9.38878 | 9.36006 | 40.2 | 21.1 |
| ss, -40 C, 1.71 V | 11 | 14.4474 | 14.4499 | 23.3 | 10.8 |
| ff, 125 C, 1.71 V | 25 | 9.2907 | 9.2914 | 30.3 | 11.4 |

Before is the deck of commit 83c6c5b and after that of commit 2dcbb25. Both chose the same band at every point. At tt, in separate runs, the buffer alone took the bench from 37.6 to 21.3 s with stretch_pct 10.0624, and the shorter probes to 13.6 s with the same stretch. The planted fault ring_on_vdda still fails the row with the new deck (stretch_pct 0.724 at tt).

## Duty

The same tap load was tried in the duty bench and taken out again. The bench took 235.7 s at tt against 352.0 s, and 266.1 s at ff against 376.0 s, but the figures moved by more than 0.05 percentage points at ff:

| corner | duty_min_pct | duty_max_pct |
|---|---|---|
| tt | 48.6685 to 48.7067 | 50.7412 to 50.7411 |
| ss | 48.6926 to 48.6922 | 51.4765 to 51.4763 |
| ff | 48.582 to 48.7542 | 50.4108 to 50.5721 |

Single samples at ff moved by up to 0.32 points, and sample 10 at tt picked band 15 in place of 16 for its fast run. Each cycle's duty is read from edges interpolated on a 25 ps grid, which moves with the devices in the deck (doc/notes/ring-bench-time.md has the same scatter in the ring bench).

Ending the duty window at 40 ns in place of 50 ns would save a fifth of the duty runs, but the worst cycle at tt moved by up to 0.028 points (read from the waveforms of the tt run, which are the same up to 40 ns in a shorter run). That drops cycles from the worst case, so it was not done.

## outdiv and vwin

Neither time step is finer than its figures need. Scratch runs of the outdiv deck at tt gave min_pulse_ps 546.4 at tck/50, 544.0 at tck/40 and 543.0 at tck/30. vwin at a 0.5 ns step took 14% less CPU than at 0.25 ns, with input_cap_ff 11.81 against 11.73 and ripple_mv 26.95 against 27.02. Both decks are unchanged.

## Time-outs

A time-out counts wall time, and in CI every bench shares the eight cores with the model bench's four sweep parts, so a run there takes about twice its CPU time (the loop bench at tt took 585 s of wall for 553 s of CPU beside other runs, and 1331 s for 695 s when six runs shared the machine). Each block bench's minutes are therefore about six times its slowest point's CPU, rounded up, and the model and loop benches' about two and a half to four times, because their runs are longer than the others' and overlap them less.

| bench | slowest point | CPU there (s) | minutes |
|---|---|---|---|
| ring | ff | 318.0 | 30 |
| droop | ff | 21.1 | 3 |
| duty | ff, sample 1 | 38.9 | 4 |
| outdiv | ss | 33.7 | 4 |
| vwin | ff | 40.9 | 4 |
| model | ff | 1094 | 45 |
| loop | rails apart, vcore 1.89 V | 695 | 45 |
| loop_edge | ff | 1686 | 45 |

The duty sample was timed by running its deck from the run folder with ngspice alone. outdiv took 28.2 s at tt and 32.2 s at ff, and vwin 39.7 s at tt and 38.2 s at ss.
