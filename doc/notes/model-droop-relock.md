# Model: lock after a core-rail droop

The model's droop cases (90 mV for 100 ns with 2 ns edges) start from a settled lock at three points: the centre of the band that serves 50 MHz and the lock points with the lowest and highest vctrl among the lock cases. At tt and ss no droop starts a search and the band never moves, but the lock flag falls in every case, and it returns 1.6 to 1.8 us after the droop ends.

The lock flag cannot return sooner. After a loss of lock the logic needs two 32-cycle count windows and a steady phase pattern for 64 reference cycles, which is 1.28 us at 50 MHz before any settling. The design review's case for a droop slip asks for lock back within 1 us. That target and the lock criteria of the plan cannot both hold, so the model prints the relock time (`droop_relock_max_us`) without a row.

The slips themselves follow from the ring's supply sensitivity. The model bench measures (df/f)/dvcore of 1.33 to 1.36 /V at tt (12% for 90 mV) and 1.00 to 1.04 /V at ss (9%) with the present regular-threshold ring, against the 2.4% (worst lock point) and 6% (band centre) that the plan gives as the limit for no slip. The stretch row droop_no_slip therefore stays unmet, as the plan expects.
