# Model: band curves measured before the bias settles

## Failure

The clean-clone CI run of commit c2af956 missed model_agreement at ff with 21.8% (limit 20). After the preset phase error the transistor loop settled at vctrl 1.0138 V and the model at 0.9716 V, 42 mV apart, while the transient agreed well before it settled (loop bench at ff, band 50, schematic and model).

## Cause

In a type I loop the final vctrl is where the ring's curve crosses 800 MHz, so the offset is an error in the curve. The band sweep holds each of its seven vctrl points for three ring periods. The header's gate (vbp) sits behind 2.5 kohm and 3.2 pF, about 8 ns, and its level moves with the ring's current, so each point was read before vbp had settled to that point's current. The 300 ns start only settles the first point. With 40 ns more at each point band 50 at ff changed shape: 803.0 MHz against 801.2 MHz at vdda/2, 812.1 against 814.2 MHz at 3/8 of vdda, and 800 MHz moved from 0.975 to 1.009 V.

## Fix

The loop bench's sweep of its one band now waits 40 ns at each point (`sweep_deck` takes the extra hold as its sixth argument). The model then settled at 1.0133 V against 1.0138 V, and model_agreement at ff fell to 5.96% (`signoff sim signoff/elkdroopclock.toml loop --corner ff`, schematic and model).

## Still open

The model bench's sweep of all 64 bands keeps three periods a point, because 40 ns at each of 448 points would make it about ten times longer than its run-time budget allows. Its band tables therefore carry the same error. At ff, band 50, the slope between 3/8 of vdda and vdda/2 is 55 MHz/V unsettled and 38.5 MHz/V settled, so the Kvco at a lock point, and with it the model's bandwidth and phase-margin figures, can be off by up to about a third in the step legs' range. This stands in signoff/pending as model_band_settling.
