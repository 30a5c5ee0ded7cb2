# Margins table: rows of a statistic over samples

## Failure

`make margins` on the clean-clone CI run of commit 5887473 stopped with "gives duty_low_3sigma at 'tt, 3sigma of 16 samples', which is not one of its corners". signoff writes the point of a row with `statistic = "3sigma"` as the corner followed by a comma and the statistic, and doc/tables/make_margins.py took the first word, "tt,", as the corner.

## Fix

The corner is now the text before the first space or comma, so "tt sample 3" and "tt, 3sigma of 16 samples" both give tt. Each such row carries two values, the mean less and plus three standard deviations, and the worse of them for the row's bound is kept, as for the samples of duty_low. doc/tables/test_make_margins.py holds a case with both values in either order, and it fails on the old parsing (9 failures).
