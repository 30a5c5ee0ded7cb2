# CI time with the quiet blocks drawn

## Failure

The clean-clone CI run of commit f71ff87 (`.ci/run` with an empty HOME, timed by `/usr/bin/time`) took 76.1 minutes and 396.7 CPU-minutes on 8 cores, against the plan's 30 minutes and 200 CPU-minutes, and failed. The loop bench at tt and at ss had not finished after its 45-minute time-out, the vwin bench at tt not after its 4 minutes, and the `make loop` that CI runs in a fresh clone timed out in the same loop bench at tt. The five block configurations (signoff/ref_rx.toml, xor_pd, lpf, bias and vwin) took about 7 CPU-minutes together and ended SIGNOFF PASS within the first ten minutes, and signoff/ring.toml ended SIGNOFF PASS.

## Cause

The machine ran about twenty simulations at once for most of the hour (load average 12 to 16 on 8 cores): the main configuration's benches at every corner, the model bench's four sweep parts at each of its five points, the fresh-clone loop and, at the start, the block configurations. The loop bench was listed after the ring, droop, duty, outdiv and vwin benches, so its runs started late and then shared the cores with everything else. Its 2 us deck is also longer than the bench-time note assumed: run alone at tt on the idle machine it had used 465 s of CPU when it was stopped, against 553 s for the whole deck in that note. The five quiet blocks extracted add about 5% to it (107 against 101.5 s of CPU for its first 150 ns with the five blocks as schematic, same deck and machine). The low-edge bench's band choice adds a settled sweep of 11 to 23 candidate bands, about 20 CPU-minutes a run, and the fresh-clone `make loop` adds a fifth loop run.

## Fix, first attempt

The loop, low-edge and model benches are listed first in signoff/elkdroopclock.toml, so that they start first, and every time-out of that configuration is doubled (`patience = 2`). The configurations still run side by side. The clean-clone CI run of commit 4902217 then took 83.7 minutes and 554.5 CPU-minutes. The main configuration ended SIGNOFF PASS and the fresh-clone `make loop` passed, but the vwin configuration's bench, about 35 s of CPU a corner, did not finish at tt and ss within its 3 minutes beside the main configuration.

## Fix, second attempt

The five block configurations now run first, side by side, and the main and ring configurations after them, so that the block benches no longer share the cores with the main configuration's simulations. Their time-outs are unchanged. The CPU budget is not met, and `ci_time_budget` stands in signoff/pending until a whole CI run inside both budgets is recorded.
