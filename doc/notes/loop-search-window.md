# Loop bench: band search window

The first band search in benches/loop.sh measured each trial band over rising edges 6 to 14 of a 16 ns run. With the behavioural ring of the development bench (benches/dev/swap.sh), trial code 32 ran at 710 MHz and its fourteenth edge fell after the end of the run, so ngspice's measure failed and the search stopped on an error.

Each trial now runs 36 ns and measures edges 4 to 12, which leaves room for the slowest bands at ss (about 400 MHz) after the bias and the ring have settled. The search starts from an operating point with `.ic` on the ring nodes rather than `uic`, so vbp and the bank's bottom plates begin at their DC levels.
