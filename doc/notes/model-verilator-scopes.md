# Model: two Verilated loops in one process

The first build of the model verilated the logic with its `verilator public_flat_rd` marking on the sequencer's state, which the model reads for `Loop::state()`. A program that kept two `Loop` objects alive at once then hung when the second was destroyed, waiting on a mutex inside `VerilatedContextImp::scopeErase`. The model bench keeps a loop for the droop and rail-drift cases while others are built, so `elkmodel cases` never returned.

The logic is now verilated with `--public-ignore`. No public scope is registered, the state register is still reached through the root class (`elkdroopclock_ctrl__DOT__sequencer__DOT__state`), and any number of loops can live side by side. A renamed state register breaks the model's build rather than its results.
