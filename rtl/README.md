# Control logic

`elkdroopclock_ctrl` starts the loop, picks the ring's band by counting the divided clock against the reference, keeps the lock point inside the guarded window while the loop runs, and flags lock, a lost reference and a calibration failure. The sequencer and the register port run on the reference (clk_ref). A Gray counter runs on div4 and the watchdog on clk_div, so both keep working where a flop on clk_ref would alias or stop.

## Ports

| port | direction | function |
|---|---|---|
| clk_ref | in | reference clock, from ref_rx |
| clk_div | in | ring divided by 16, clocks the watchdog and gives the phase pattern |
| div4 | in | ring divided by 4, clocks the band counter (up to 270 MHz) |
| lo, hi | in | vwin outputs, asynchronous |
| rst_n, pg, en | in | reset, power good and enable, each of which puts the logic in OFF at once when low |
| addr[2:0], wdata[7:0], we | in | register port, synchronous to clk_ref |
| rdata[7:0] | out | register read data, combinational from addr |
| band[5:0] | out | bank code (0 is the fastest band) |
| hold | out | forces the detector's reference input low |
| ring_en | out | bias and ring enable, gated by pg and en directly |
| odiv[1:0] | out | outdiv select, 11 holds clk_out low |
| locked, cal_fail, ref_lost | out | status flags |

## Registers

The writable fields (the odiv setting and the band preset) reset with rst_n alone, so they can be written while en is low. STATUS and COUNT are read from the sequencer and the counter, which clear while pg or en is low.

| address | name | bits | access | reset |
|---|---|---|---|---|
| 0 | CTRL | 1:0 odiv setting (a write of 11 is refused and the old value kept), 2 restart (reads 0) | read, write | 00 |
| 1 | BAND | 5:0 preset when written, current band when read | read, write | 0 |
| 2 | STATUS | 0 locked, 1 searching, 2 cal_fail, 3 ref_lost, 4 lo, 5 hi | read | 0 |
| 3 | COUNT_LO | 7:0 of the last window's div4 count | read | 0 |
| 4 | COUNT_HI | 1:0 holds bits 9:8 of that count | read | 0 |

## States

| state | entered when | band | hold | odiv | ring_en |
|---|---|---|---|---|---|
| OFF | rst_n, pg or en low | preset | 1 | 11 | 0 |
| START | the clk_ref edge after the reset's release, three edges after the last of rst_n, pg and en rises | preset | 1 | 11 | 1 |
| SEARCH | START done (16 cycles), restart, or 8 windows in a row without lock | trial codes | 1 | 11 | 1 |
| TRACK | search done | searched, then stepped | 0 | 11 until the first lock, then CTRL | 1 |
| CALFAIL | a step past code 0 or 63 is needed | held | 1 | 11 | 1 |

CALFAIL is left by restart (to SEARCH) or by en, pg or rst_n falling.

## Band search

The search is a successive approximation, bit 5 first, so the first trial is code 32. Each trial sets its code, waits 4 cycles, and counts div4 over 48 reference cycles, which gives 192 at the target. Because a higher code is slower, a count of 192 or more keeps the bit. With hold high vctrl rests at vdda/2, so each count measures a band's centre. A trial takes 52 cycles and the search 6 trials plus one cycle to choose the code.

The search ends on whichever of the last kept and the last rejected codes counted nearer 192, the kept one on a tie. When every trial is rejected it ends on code 0, and when every trial is kept it ends on code 63.

## Tracking and lock

In TRACK the loop is closed and the logic counts div4 over contiguous 32-cycle windows (128 at lock). The lock flag is set at the end of a window when that window and the one before it both read 127 to 129 and the phase pattern has not changed for 64 cycles. The phase pattern is clk_div sampled at the rising and the falling edge of clk_ref.

Once locked, any of these drops the flag:

- a window two or more counts off
- three windows in a row one count off on the same side
- a change of the phase pattern

A window one count off on alternate sides is kept, because a div4 edge that sits on the sampling edge reads +1 in one window and -1 in the next. A slow slip that keeps the counts at 127 or 128 changes the phase pattern instead. After a drop the loop relocks in its band. Eight windows in a row without lock start a new search.

When lo or hi has been set for 16 cycles, the band steps one code. lo (the loop needs the band's fastest end) steps to band - 1, and hi steps to band + 1. The window in progress is dropped, and for 32 cycles no window is counted and the loss-of-lock tests rest. The next step can follow at the end of that rest.

A step past code 0 or 63 enters CALFAIL. Far outside the bank the detector only beats, so vctrl stays near the middle of the window and neither lo nor hi holds. For that case the eighth window without lock also enters CALFAIL when the band is 0 and the count is under 127, or the band is 63 and the count is over 129.

## Clock domains and resets

Every reset is asserted at once and released through `elkdroopclock_reset_sync` on its own clock. Every crossing passes through `elkdroopclock_sync` (two flops).

| signal | from | to | through |
|---|---|---|---|
| rst_n | pin | clk_ref (registers) | register_reset |
| rst_n, pg, en | pins | clk_ref, clk_div, div4 | run_reset, div_reset, div4_reset |
| ref_lost | clk_div | clk_ref (windows and lock) | window_reset |
| ref_lost | clk_div | clk_ref (STATUS) | ref_lost_sync |
| Gray count | div4 | clk_ref | div4_sync, 10 bits |
| clk_div | ring | clk_ref, rising and falling | div_rise_sync, div_fall_sync |
| lo, hi | vwin | clk_ref | window_sync |
| reference divided by 4 | clk_ref | clk_div | ref_sync, in the watchdog |

The counter is 10 bits wide. The widest window, 48 cycles of a 44 MHz reference with div4 at 270 MHz, counts 295.

## Watchdog

The watchdog samples the reference divided by 4 on clk_div. After 16 clk_div cycles without an edge it sets ref_lost. ref_lost clears locked and holds the window logic in reset, and the band stays where it was because the clk_ref side stops with the reference. When the reference returns, ref_lost clears after four edges of the divided reference, which is eight reference cycles. The window logic is released two cycles later, so the window that spans the gap is never counted. ref_lost also clears when en, pg or rst_n falls, because the watchdog is reset with the sequencer.

The divided reference must toggle slower than clk_div, which holds for every band and every reference from 44 to 56 MHz.

## Modules

| file | module |
|---|---|
| elkdroopclock_ctrl.sv | top: resets, synchronisers, Gray decode, ring_en |
| elkdroopclock_sequencer.sv | states, band search, windows, lock, band steps |
| elkdroopclock_registers.sv | register port |
| elkdroopclock_watchdog.sv | reference divider and the clk_div watchdog |
| elkdroopclock_gray_counter.sv | div4 Gray counter |
| elkdroopclock_sync.sv | two-flop synchroniser, rising or falling edge |
| elkdroopclock_reset_sync.sv | reset synchroniser |

The loop model reads the sequencer's state register (`sequencer.state`) from Verilator's root class, so the instance and the register must keep their names.

## Checks

| command | what it runs |
|---|---|
| `make rtl-lint` | Verilator lint with -Wall, Icarus elaboration, and a Yosys synthesis onto sky130_fd_sc_hd that fails on any latch |
| `make logic-reset` | the reset test in Icarus (tb/reset_test.sv) |
| `make logic` | the logic bench through `signoff sim`, on the loop model and the parameter sets in tests/cases/model |

The reset test holds rst_n low with the reference running, then stopped, then running, while clk_div and div4 are still, and then releases it. It goes on with the ring clocks running, lo and hi set, the reference stopped and returned, pg and en falling between edges, and a second reset with the reference stopped. Every output is checked for x or z on both edges of clk_ref and every 0.7 ns from the first reference edge in reset, and the test prints the number of outputs that were ever unknown. With the Gray counter's reset taken out (a scratch copy), it reports rdata and band unknown.

The logic bench (tb/logic.sh) first runs the lock test in Icarus (tb/lock_test.sv). It drives div4 at exactly four times the reference, so every search trial counts exactly 192 and keeps its bit, and the loop locks on band 63, and then moves single windows' counts and the phase of clk_div directly. Its cases check lock on steady inputs, no drop for windows one count off on alternate sides, a drop on the third window in a row one count high and on a window two counts high, a drop when the phase pattern moves, relock in band, a band step on lo with the lock tests resting, CALFAIL two steps past code 63, restart, and OFF at once when pg falls. The bench then runs the cases on the model (tb/logic_bench.cpp) on each parameter set, prints one line a case, then `failures` (both kinds of case) and `cal_fail_flagged`, and the reset test's figure. A case passes only if every check listed for it holds. `cal_fail_flagged` is 1 only when every calfail case on every set ends flagged.

| cases | checks |
|---|---|
| lock at 44, 50 and 56 MHz from presets 0, 31 and 63, and at 50 MHz with 45% and 55% reference duty | the preset in START, the search within one code of the nearest band centre, lock within 15 us, a band whose guarded reach holds 16 times the reference, then 200 locked windows with no drop, no slip and no ref_lost |
| target at 40% and 60% between two band centres near 800 MHz | lock on one of the two bands, whose guarded reach holds the target, and 50 windows with no slip |
| reference stopped in SEARCH, in TRACK and while locked | ref_lost set, locked clear and the band unchanged 2 us later, OFF and ring_en low as soon as en falls, and lock again after en returns with the reference at 47 MHz |
| reference stopped for 2 us while locked, en held high | relock in TRACK without a search |
| reference 5% beyond the locked band's control window for 150 cycles | lock drops, no search, relock within 15 us of the reference's return |
| reference stepped from 50 to 54 MHz while locked | no CALFAIL, lock within 30 us on a band whose guarded reach holds 864 MHz |
| reference 1% beyond the fastest and the slowest band, half the slowest, and 1.2 times the fastest | CALFAIL within 1500 cycles on band 0 or 63 with cal_fail, hold and odiv 11, held for 5 us, left by restart, OFF when en falls |
| clk_out at /1, /2 and /4 | no clk_out period shorter than the set period from enable to the lock flag, and clk_out running with no period more than 1% under it for 2 us after the flag |
| vcore ramped 1.71 to 1.89 V in 50 us and back in 50 us while locked | at least one band step, no lock drop, locked at the end |
| register port | a refused CTRL write of 11, BAND read in OFF and in TRACK, STATUS and COUNT while locked |
| pg falling in OFF, START, SEARCH, TRACK, while locked and in CALFAIL | OFF, ring_en low, hold high, odiv 11 at once, and still OFF 1 us later |

## Results

The figures below come from the loop model on the parameter sets in tests/cases/model, which `make model-params` wrote from the model bench's runs of the schematic blocks at each corner, on the ring with its bank 6% larger and its step legs at 0.5 um. The run was the logic bench in the clean-clone CI run of commit c2af956, and `signoff sim signoff/elkdroopclock.toml logic --corner tt` gives the same figures in about 20 s on one core.

| figure | limit | value |
|---|---|---|
| logic.failures (11 lock test cases, and 34 model cases on each of tt, ss and ff) | 0 max | 0 |
| logic.cal_fail_flagged | 1 min | 1 |
| logic.reset_unknown_outputs (Icarus) | 0 max | 0 |

With tests/faults/search_sign.patch applied to a copy of the project and `make model` run there, logic_bench fails (signoff's fault run in the same CI run). On the earlier parameter sets the same patch failed 90 of the 102 model cases, and cal_fail_flagged read 0.

`make rtl-lint` reports no lint warning and no latch. Its generic Yosys mapping (not the flow) gives 858 cells and 8960 um2 on sky130_fd_sc_hd at tt.
