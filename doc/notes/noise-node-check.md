# Noise bench: the ring's node check failed at random

## Failure

In the clean-clone CI run of commit fc80622 the model bench at ss, -40 C, 1.71 V stopped with "noise: the ring has no node n2", although the extracted netlist holds n2 and the same bench on the same netlist had passed in the run of commit 73b32cf. The three crossing rows of that point gave no value, and the wide_fine_slices fault, judged at that point, could then catch nothing.

## Cause

The noise bench checked each ring node with `printf '%s\n' "${nodes[@]}" | grep -qx "$n"` under `set -o pipefail`. grep -q exits at its first match, and when printf was still writing the rest of the list it died of SIGPIPE, so the pipeline reported failure for a node that was there. Whether printf had finished first depended on scheduling, which a loaded machine makes more likely to go wrong.

## Fix

The node names go into an associative array and each of n1, n2 and n3 is looked up in it, with no pipe (commit 2b28398). A list without n2 still fails the bench.
