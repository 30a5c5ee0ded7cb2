# xor_pd: unequal delay from ref and from fb

The first XNOR core put the ref-side gates (a, a_b) at the rail end of every series pair and the fb-side gates (b, b_b) at the output end. In the scratch delay run at tt (one input toggled through a kit inverter, the other held static, each output loaded by lpf), the delay from ref was 218 ps rising and 268 ps falling, against 207 ps and 241 ps from fb. The device next to the output switches without first charging the pair's middle node, so fb was faster, and the skew shows up as a static phase offset that depends on corner.

The pull-down pairs now mirror each other (a at the rail in one pair, b at the rail in the other), and each pull-up pair is split into two half-width pairs with the gate order swapped. The same run then gave identical delays from both inputs at tt, ss and ff.
