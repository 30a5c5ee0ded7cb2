# CI time with the quiet blocks drawn

## Failure

The clean-clone CI run of commit f71ff87 (`.ci/run` with an empty HOME, timed by `/usr/bin/time`) took 76.1 minutes and 396.7 CPU-minutes on 8 cores, against the plan's 30 minutes and 200 CPU-minutes, and failed. The loop bench at tt and at ss had not finished after its 45-minute time-out, the vwin bench at tt not after its 4 minutes, and the `make loop` that CI runs in a fresh clone timed out in the same loop bench at tt. The five block configurations (signoff/ref_rx.toml, xor_pd, lpf, bias and vwin) took about 7 CPU-minutes together and ended SIGNOFF PASS within the first ten minutes, and signoff/ring.toml ended SIGNOFF PASS.

## Cause

The machine ran about twenty simulations at once for most of the hour (load average 12 to 16 on 8 cores): the main configuration's benches at every corner, the model bench's four sweep parts at each of its five points, the fresh-clone loop and, at the start, the block configurations. The loop bench was listed after the ring, droop, duty, outdiv and vwin benches, so its runs started late and then shared the cores with everything else. Its 2 us deck is also longer than the bench-time note assumed: run alone at tt on the idle machine it had used 465 s of CPU when it was stopped, against 553 s for the whole deck in that note. The five quiet blocks extracted add about 5% to it (107 against 101.5 s of CPU for its first 150 ns with the five blocks as schematic, same deck and machine). The low-edge bench's band choice adds a settled sweep of 11 to 23 candidate bands, about 20 CPU-minutes a run, and the fresh-clone `make loop` adds a fifth loop run.

## Fix, first attempt

The loop, low-edge and model benches are listed first in signoff/elkdroopclock.toml, so that they start first, and every time-out of that configuration is doubled (`patience = 2`). The configurations still run side by side. The clean-clone CI run of commit 4902217 then took 83.7 minutes and 554.5 CPU-minutes. The main configuration ended SIGNOFF PASS and the fresh-clone `make loop` passed, but the vwin configuration's bench, about 35 s of CPU a corner, did not finish at tt and ss within its 3 minutes beside the main configuration.

## Fix, second attempt

The five block configurations now run first, side by side, and the main and ring configurations after them, so that the block benches no longer share the cores with the main configuration's simulations. Their time-outs are unchanged. The CPU budget is not met, and `ci_time_budget` stands in signoff/pending until a whole CI run inside both budgets is recorded.

## Where the time goes

The landing run of commit e3e02c9 (the second attempt) passed in 4583 s, 76.4 minutes; its CPU time was not recorded. Each bench of the main configuration was then timed alone at tt by `/usr/bin/time signoff sim signoff/elkdroopclock.toml BENCH --corner tt`, eight at once on the idle machine (user and system time, commit e3e02c9):

| bench | CPU at tt | runs in a CI run | CI share, estimated |
|---|---|---|---|
| model | 28.5 min (1709 s, benches/model.sh run alone) | tt, ss, ff, ss -40 C, ff 125 C, and the fault wide_fine_slices at ss -40 C | about 170 min |
| loop | 23.8 min (1430 s) | tt, ss, ff, and `make loop` in the fresh clone | about 95 min |
| loop_edge | 19.7 min (1181 s) | tt | 20 min |
| ring | 6.3 min a point (1129 s for ss, ss -40 C and ss 125 C together) | tt, ss, ff and both crossings | 31 min |
| duty | 12.5 min (752 s, 16 mismatch samples) | tt, ss, ff | 37 min |
| vwin | 2.3 min (139 s) | tt, ss, ff | 7 min |
| droop | 1.4 min (87 s) | tt, ss, ff and both crossings, and the fault ring_on_vdda | 8 min |
| outdiv | 1.2 min (69 s) | tt, ss, ff | 3.5 min |

The model bench alone is about 28 CPU-minutes a point: its two band sweeps on transistors (all 64 bands at three points, then the 30 bands that serve 704 to 896 MHz anywhere in the rail range at eleven points at both rails, about 11 and 18 CPU-minutes) and the noise run (about one minute). The loop bench's 2 us of the whole top is about 14 CPU-minutes of its 24, at 0.42 s of CPU for each nanosecond after the first 100 ns. These benches add up to about 370 CPU-minutes before the ring configuration, the five block configurations, the flow, the logic bench and the builds, so the bench content as it stands needs well over the 200 CPU-minute budget, and a wall time under 30 minutes would need it spread over more than eight cores.

## Fix, third attempt

Three reductions that keep every bench's content were tried, each measured at tt:

- The loop bench's band searches ran on the whole clock path with outdiv and outbuf. On the ring path and the divider alone (benches/ring_path.spice), the search at tt took 58 s of CPU in place of 89 s, chose the same band (23) and read each trial within 0.03% of the whole path; in edge mode the two range searches took 66 and 58 s, and the bench's figures did not change (`signoff sim` at tt, loop_edge 3.6035% as before). Taken: about 3 CPU-minutes a CI run.
- The loop deck's largest step was raised from 25 to 50 ps (and to 100 ps). The first 540 ns took as long as with 25 ps, and with 100 ps longer, because the simulator's error control already holds the step near 25 ps (82746 time points in 2 us). Not taken.
- The settled band sweeps' step was raised from a fiftieth to a twenty-fifth of the fastest period. Two bands at eleven points at both rails took 53.9 s of CPU in place of 71.5 s, but every point read 0.15 to 0.37% slower, larger than the reading scatter that the model's gains are taken from. Not taken.

A larger tolerance or fewer points, bands, samples or periods would change what the rows measure, and no bench may read another's results.

The CPU time of a run grows with the number of runs that share the cores. The ring bench's deck at ss (the run.sp that `signoff sim` wrote, ngspice alone) took 596 s of CPU while a whole CI run had the machine at a load average of about 18, and 306 s on the idle machine a few minutes later, the same deck and netlist. The three ring points at ss together had taken 1129 s at a load of about 3. So the CI runs above paid up to about twice the CPU time of their simulations: `make signoff` started every configuration with all eight cores (signoff's `-j` default), two configurations at once, and the model bench's four sweep parts at each point, so twenty runs or more shared eight cores for most of an hour. The per-bench times in the table above were taken eight benches at once, with the model's parts and the ring's points beside them, and are high by some of the same.

`make signoff` now gives each configuration but the main one `-j 1` and the main one `-j` of the cores less one, and the model bench runs its four sweep parts one at a time (MODEL_SWEEP_JOBS=1), so that about as many simulations run as there are cores: five block configurations and the fresh-clone loop while the blocks run, then the main configuration's seven, the ring's one and the fresh-clone loop.

The clean-clone CI run of commit f322fd9 (`.ci/run` with an empty HOME under /usr/bin/time) passed, every configuration SIGNOFF PASS and `make loop` in the fresh clone, in 4989.6 s (83.2 minutes) and 401.0 CPU-minutes (user 397.8, system 3.2). Sampled each minute, the load average stayed at 7 to 8 from the fifth minute to the 45th, and for the last 35 minutes one or two simulations ran: the model bench at the two crossings, then the fault wide_fine_slices, which reruns the model bench at ss, -40 C, 1.71 V alone after the rows, about 25 minutes with its sweep in one run. Against the run of commit 4902217, which ran the same benches with twenty or more runs at once, that is 28% less CPU time (554.5 minutes) in about the same wall time (83.7 minutes). The five block configurations and the ring's ended within the first ten minutes, and the main configuration's rows took 3355 s. That run swept the model's bands in one part (MODEL_SWEEP_PARTS=1), which moved the least bandwidth by up to 3.5% (doc/notes/model-sweep-parts.md); the four parts are now kept and run one at a time, which gave the same parameters as four at once at tt, and no whole CI run has tried that form yet.

So the third attempt cut the CPU time but met neither budget: 83.2 minutes against 30 and 401.0 CPU-minutes against 200. The CPU time that one run takes is not a fixed cost here: the ring bench's deck at ss took 306 s alone and 596 s beside a whole CI run, and the per-bench times above were taken beside other runs, so the figures of this note measure the machine's load as much as the benches. What would still help is fewer simulations of the same circuit (each model point sweeps the bands that the ring bench sweeps at the same corner), which signoff's rule that benches share no results rules out, and runs of the model's fault and crossings earlier, beside the long benches, instead of alone at the end.

## A slow point outside CI

`signoff sim ... ring --corner tt` also runs the ring bench at tt, -40 C, 1.71 V, because the crossing rows carry `at`. There the operating point failed gmin and source stepping and fell back to a transient start, the first band began 25 minutes after the run, and band 11's low-edge run took 16 minutes; it was stopped after 41 CPU-minutes. CI runs that crossing at ss only, where the same bench ran its bands at the normal pace (`signoff sim ... ring --corner ss`, commit e3e02c9 plus the search change).

## With the clock path and the macro

The clean-clone CI run of commit bd2ced1 added the div16, outdiv and outbuf configurations and the macro's (its loop on the extracted macro takes about 26 CPU-minutes at tt, measured alone with `signoff sim signoff/elkdroopclock_macro.toml loop --corner tt`). The block configurations ended SIGNOFF PASS, or OPEN for outdiv, within about 20 minutes, and the macro's SIGNOFF PASS within about 35. The main configuration's spec check took 4129 s and passed 64 of 64 rows, and its faults were still running 78 minutes into the run, so the run's wall and CPU time were not known when this was written. The budgets stay missed.

## Sweep parts on idle cores

The model bench keeps its four sweep parts in each pass, and starts each part while the ngspice runs on the machine, counted from /proc, leave a core idle. The first part of a pass always starts. MODEL_SWEEP_JOBS still caps the parts at once (four unless set), and `make signoff` no longer sets it. While the main configuration's benches fill the cores, the model bench runs one part at a time, as before. The fault wide_fine_slices, which reruns the model bench at ss, -40 C, 1.71 V alone after all rows, now runs its four parts side by side. The figures do not depend on how many parts run at once, because the parts stay four (doc/notes/model-sweep-parts.md). The fitted bench at tt printed the same figures with its parts one at a time and side by side (doc/notes/model-sweep-fit.md). The count of cores is taken from nproc with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed, because signoff sets OMP_NUM_THREADS=1 for its benches and nproc then reports one core.

`make signoff` gives the main configuration every core on a machine of four cores or fewer, and the cores less two above that, as before. On two cores the main configuration therefore runs two benches at once in place of one.

A model bench that reads each serving band at seven points of its fine grid in place of ten or eleven, with a cubic fitted through them, was tried (doc/notes/model-sweep-fit.md). It missed the 1% agreement with the full sweep that it needs at three of CI's five points, so CI keeps the full sweep and the fitted form stays behind `MODEL_SWEEP=fit`. Each run below is `signoff sim signoff/elkdroopclock.toml model -j 1` at one point on the same tree, timed by /usr/bin/time, beside other work on the same 8-core machine (load average 5 to 8):

| point | full sweep, CPU | fitted, CPU | full sweep, wall | fitted, wall |
|---|---|---|---|---|
| tt | 699 s | 557 s | 357 s | 260 s |
| ss, -40 C, 1.71 V | 637 s | 527 s | 258 s | 235 s |

The fitted form would have saved 16 to 20% of CPU time a point, about 2 CPU-minutes at each of the model bench's six runs in a CI run, so about 12 CPU-minutes a CI run; that saving is not taken. The full sweep at the other three points took 486 s (ss), 684 s (ff, 125 C) and 863 s (ff) of CPU under the same load. No whole CI run has been made with these changes, so the CI run's wall and CPU time against the budgets are not known yet.

## Run of commit 5887473

The clean-clone CI run of commit 5887473 (`.ci/run` with CI=true and an empty HOME, under /usr/bin/time, on an 8-core AMD EPYC machine with nothing else running) passed in 2290 s (38.2 minutes) and 204.7 CPU-minutes (user 202.3, system 2.5 minutes; the machine's /proc/stat counted 205 busy CPU-minutes over the run). Every configuration ended SIGNOFF PASS except outdiv's, which is SIGNOFF OPEN on select_runts, and `make loop` passed in the fresh clone. The block configurations ended within about 11 minutes, the macro's within about 20 and the main configuration after about 37, with its three faults in 223 s at the end: the fault wide_fine_slices ran the model bench's parts side by side, where the run of commit f322fd9 spent its last 35 minutes on one or two simulations. Against the plan's 30 minutes and 200 CPU-minutes both are still missed on this machine, by 8.2 minutes and 4.7 CPU-minutes.

Beside the sweep parts on idle cores, that commit added work to CI: the loop bench runs its 300 ns hold deck first to place a stated phase step (about a minute of CPU a run, at three corners and in the fresh clone), and outdiv's select bench gained eight forced start-up states and eight falls of en (about 3 minutes a corner alone). The same tree's predecessor, commit 862bd22, took 36.4 minutes and 166 CPU-minutes on another 8-core machine and 99.7 minutes in its landing run, so a comparison across machines does not isolate these changes.

A second clean-clone CI run on the same machine, of commit 352b0b2, whose benches, configurations and scripts are those of commit 5887473 (the commits between change documents, the margins script and the pending list), passed in 3049 s (50.9 minutes) and 284.5 CPU-minutes (user 281.1, system 3.4 minutes), every configuration as before. The main configuration's 66 rows passed after 2024 s of spec time. The same content thus took 39% more CPU time in the second run than in the first, on one machine, which is larger than any change made here to the benches, so a single run decides neither budget.
