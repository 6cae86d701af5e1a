# Demo datasheet

## 1. Results

The results of the demo are given below.

<!-- begin generated part demo: written by an earlier run -->

| row | tt |
|---|---|
| fmax_filter | 3.0 |

<!-- end generated part demo -->

Text after the part, with a second part that a run of demo leaves alone.

<!-- begin generated part other: written by an earlier run -->
| row | tt |
<!-- end generated part other -->
