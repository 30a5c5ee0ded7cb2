# ref_rx layout

The receiver is drawn by layout/ref_rx.py as two device rows between full-width supply rails. The PMOS row (the Schmitt stack, its feedback device xp3 and the output pull-up) sits in an n-well under the vdda rail, and the NMOS row sits flipped above the vss rail, so both rows turn their gate bars toward a shared middle channel. The input runs in from the west on metal1 to both stack gates in that channel, and sx runs east along the channel to the feedback and output gates. The two stack midpoints are joined on metal1 outside their rows (p1 above the PMOS row, n1 below the NMOS row). The feedback devices reach the opposite rail on metal2 risers, and xn3 is set 0.54 um east of xp3 so that the two risers pass each other. The schematic is unchanged.

The outline is 5.20 x 7.55 um (39.26 um2), with its origin at the lower left corner. The n-well and the substrate taps are tied inside the block.

| pin | edge | layer | position (um) |
|---|---|---|---|
| in | west | metal1 | y 2.65 to 2.95 |
| out | east | metal2 | y 2.65 to 2.95 |
| vdda | north, full-width rail | metal1 | y 6.91 to 7.43 |
| vss | south, full-width rail | metal1 | y 0 to 0.56 |

## Bench

benches/ref_rx_hysteresis.sp drives the extracted receiver through 50 ohm with a triangle from 0 to vdd and back, 1 us each way. The load is the drawn detector, listed as a cell with its layout in signoff/ref_rx.toml and simulated extracted, with hold and fb low and out left open. The thresholds are the input voltages at which the output crosses vdda/2 in each direction, printed as rising_threshold_mv and falling_threshold_mv. Every crossing is checked before the figures are printed, and the deck exits with an error when one is missing. A corner takes about 7 s of CPU (ngspice alone).

## Results

Extracted receiver and detector, `signoff run signoff/ref_rx.toml` (SIGNOFF PASS), with the specification's limit of 100 mV:

| corner | rising threshold (mV) | falling threshold (mV) | hysteresis (mV) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 1049.7 | 769.8 | 279.9 |
| ss, 1.71 V, 125 C | 1006.7 | 799.4 | 207.3 |
| ff, 1.89 V, -40 C | 1086.9 | 772.8 | 314.2 |

The previous form of the bench loaded the receiver with the detector's reference inverter and NOR gate rebuilt from kit devices at the sizes of spice/xor_pd.spice. Its `signoff run signoff/ref_rx.toml` gave 279.8, 207.3 and 314.1 mV at tt, ss and ff, within 0.07 mV of the drawn load, so the detector's wiring adds too little to move the thresholds. That bench was also run once at the crossings with `signoff sim` on the extracted receiver, giving 438.4 mV at ss, -40 C, 1.71 V and 182.4 mV at ff, 125 C, 1.71 V. On the schematic, with xor_pd's schematic as load, it gave 277.5, 205.2 and 311.1 mV at tt, ss and ff.

## First DRC run

The first build placed the p1 strap 0.05 um below the vdda rail, and both KLayout and Magic reported metal1 spacing (m1.2, 0.14 um). The vdda rail and its tap were moved up to leave 0.21 um, and the next run was clean.
