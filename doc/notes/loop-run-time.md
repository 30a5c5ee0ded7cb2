# Loop bench: run time

The first whole-transistor loop run (benches/dev/swap.sh with every block swapped in, tt) locked but took 28 minutes for its 2 us, against a budget of 10 minutes a corner. Runs of 200 ns of each block alone, clocked at 800 MHz with a 25 ps step, showed the cause: outdiv, with 310 transistors in ten static flip-flops and three latches all clocked by ck, took 53 s, where div16 took 7 s and the ring 3 s. Every block needed about four Newton iterations a step, so the cost followed the transistor count.

outdiv was rebuilt with TSPC stages for its counter and select synchroniser (doc/notes/outdiv-simulation-cost.md), which brought it to 130 transistors with the same behaviour. The loop bench at tt then took 11.0 minutes through `signoff sim` with two other simulations running on the machine, and 17 minutes before the change.
