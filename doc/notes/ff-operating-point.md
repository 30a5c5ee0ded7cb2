# Benches: start-up at ff, -40 C

## Failure

In the clean-clone CI run the duty bench at ff ran past its six minutes in two of its 16 mismatch samples (the report named sample 5), and the model bench at ff ran past its 20 minutes. In the model bench the noise script's first band trial (code 32) spent minutes in gmin stepping, source stepping and then the pseudo-transient start, without end. The plates behind off bank switches are held only by the off switches and the fine legs, so at -40 C, where leakage is least, the operating point is nearly singular. KLU, a gmin of 100 pS and 1 Tohm on every node, which the ring bench uses, were not enough at every code and sample.

A direct ngspice run of the duty deck at ff with seed 5 finished in 32 s. signoff runs ngspice with its own start-up file, which sets ngbehavior=hsa, and with that file the same deck hung as in CI. Tests of start-up changes outside signoff must use it (SPICE_USERINIT_DIR pointing at build/signoff/NAME/spice).

## Tried

With the start-up file in place, on the duty deck of sample 5 at ff (150 s allowed each):

| change | result |
|---|---|
| none (operating point, KLU, 1 Tohm) | pseudo-transient start did not end |
| uic from the ring's .ic, no operating point | first transient did not end |
| uic, with the header's drain also set to vcore | time step too small in the first picosecond |
| operating point with gear integration | gmin and source stepping failed, did not end |
| operating point with gmin 1 pS and more iterations | did not end |
| operating point without KLU | converged after failed gmin steps |
| uic with gear integration | converged |
| operating point, KLU, 1 Gohm on every node | converged at once |

uic also failed on time step in the first picosecond at tt, in one band trial of the loop bench and in the noise script's impulse-sensitivity run, so it was dropped.

## Fix

The duty deck keeps its operating point with 1 Gohm on every node in place of 1 Tohm. That draws under 2 nA at any node, far below every bias current in the path. The noise script now draws the ring with its bias and div16 exactly as the model bench's band sweep does (control sources through 1 kohm, no outdiv), and the model bench gives it the band that the sweep found, so its operating points are those that the sweep has already passed at every band and corner.
