# Ring bench: points at the held window's edges

The ring bench reads every band at 0.22 and 0.78 of vdda as well as at its seven points, so that `meas bands` can judge the gain and fine range over the held window. Two failures were met on the way.

## The seven points moved

The first form put the two new points in order among the seven, each with the usual hold. On the same extracted ring at tt, f_low_mhz read 480.158 against 480.223 MHz from the seven-point deck, overlap_min_mhz 18.454 against 18.761 MHz and guard_kvco_min_mhz_v 9.82 against 12.51 MHz/V (signoff sim of the ring bench at tt, commit f867edf, against a run of the seven-point deck on the same netlist). Only f_high_mhz, read at the first point, was unchanged.

The cause is that no point is read settled. Each reading depends on the points before it and on how long ago they were, so adding a point changes every reading after it.

Reading the low edge after the sweep, stepped down from 5/6 of vdda and held as the other points, failed as well. Band 0 read 1296.42 MHz there against 1296.45 MHz at 1/4 of vdda, a reversed slope (scratch run of bands 0 and 1 at tt, extracted ring).

The deck now keeps the seven points' transient as it was up to the end of the point at 5/6 of vdda, so those points read exactly as before. The high edge follows that point after a small step. The low edge gets a transient of its own from an operating point at 0.22 of vdda and is read as the first point is. In bands 0 and 1 at tt it read 1297.34 and 1264.96 MHz, against 1298.53 and 1266.07 MHz in the ordered form, so the held slope between 0.22 and 1/4 of vdda is taken across two different histories and can read low by about half. It stays so until the band tables are read settled.

## No operating point at tt, -40 C, 1.71 V

With `--corner tt` the ring bench also runs the tt devices at the crossings' temperatures and supplies. At -40 C the operating point of band 4 and of every band tried after it failed gmin and source stepping, and the pseudo-transient start then took about 9.5 minutes of CPU a band, which makes that point about ten hours long. The seven-point deck does the same on the same netlist, so the held-window points are not the cause. As in the duty bench at ff, -40 C, the plates behind off bank switches are held only by leakage, which is least when cold.

With 1 Gohm on every node in place of 1 Tohm, bands 4 and 5 converged at once (7.2 s of CPU for both), but band 4 then ran up to 3 MHz slower (1137.77 against 1140.79 MHz at 1/6 of vdda), so that change was not made. There is no fix yet. The runs of the held window at tt leave this point out.

## Run time

`signoff sim signoff/elkdroopclock.toml ring --corner tt -j 1` on the extracted ring took 517 s of CPU (8 min 39 s of wall time), of which about 80 s went to the point at -40 C before it was stopped at band 4. The tt point took about 3.5 minutes and the point at 125 C, 1.71 V about 3.7 minutes.
