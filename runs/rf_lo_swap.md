# rf_lo_swap

Sign of the IF offset from two RF phases 90 degrees apart. Commit 6e4c7c1, `make swap` on the schematic.

| Case | expected | read | result |
|---|---|---|---|
| normal | +1 | +1 | pass |
| swapped | -1 | -1 | pass |
| inverted | +1 | +1 | pass |

Every entry met its bound.
