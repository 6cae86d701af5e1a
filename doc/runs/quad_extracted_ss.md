# Run: quad bench at ss on the extracted quadgen

The quad rows are judged on cmlbuf a (schematic) driving the extracted quadgen, from the tank's own drive at ss
(0.1731 V a side through 87.7 ohm), with the kit's mismatch in both blocks and 20 samples. The run below used
the layout and netlist of commit 25980aa, extracted by `make div2-layout`, and is the signoff run of the rows.

    make div2-layout
    BENCH_WORKERS=5 signoff sim signoff/baztailpll.toml quad --corner ss --out build/signoff/quad_ext_ss

It ran on 2026-12-22 from 22:05 to 22:17 UTC on a machine shared with other runs. Each sample's log says
"quadgen: extracted netlist, cmlbuf: schematic".

## 1. Rows

The rows' figures are the worst of the 20 samples. quad_err is missed and both duty rows are met.

| row | limit | figure | sample |
|---|---|---|---|
| quad_err | at most 2 deg | 2.6316 deg (4 of 20 samples outside) | 15 |
| duty_min | at least 48 % | 48.2093 % | 8 |
| duty_max | at most 52 % | 49.0418 % | 3 |

The 80 spacings of the 20 samples have a standard deviation of 1.29 deg about 90 deg, against 1.59 deg on the
schematic of the resized design before its latches were changed (doc/runs/quad_resize_ss.md, section 4), and
the power of quadgen is 5.64 to 5.71 mW at ss.

## 2. Samples

The spacings are the mean spacings of consecutive rising edges over the 20 measured output periods.

| sample | quad_err (deg) | in>qn | ip>qp | qn>ip | qp>in | duty least (%) | duty greatest (%) |
|---|---|---|---|---|---|---|---|
| 1 | 1.2370 | 90.487 | 91.177 | 89.563 | 88.773 | 48.4476 | 48.7832 |
| 2 | 1.8116 | 89.938 | 88.812 | 91.808 | 89.442 | 48.5736 | 48.9265 |
| 3 | 1.6271 | 90.662 | 91.468 | 88.393 | 89.478 | 48.4374 | 49.0418 |
| 4 | 2.4401 | 90.733 | 92.418 | 88.559 | 88.291 | 48.5994 | 48.8703 |
| 5 | 1.6344 | 88.885 | 91.207 | 91.516 | 88.391 | 48.2530 | 48.7926 |
| 6 | 1.7101 | 91.700 | 90.374 | 89.061 | 88.866 | 48.5771 | 48.7963 |
| 7 | 2.5972 | 91.375 | 92.578 | 88.284 | 87.762 | 48.2677 | 48.8958 |
| 8 | 1.9332 | 89.900 | 89.823 | 91.931 | 88.346 | 48.2093 | 48.9514 |
| 9 | 1.3730 | 88.686 | 91.065 | 89.552 | 90.699 | 48.4118 | 48.8486 |
| 10 | 1.6363 | 90.137 | 90.829 | 90.620 | 88.412 | 48.4930 | 48.8177 |
| 11 | 0.7649 | 89.467 | 89.577 | 90.745 | 90.211 | 48.5746 | 48.8138 |
| 12 | 1.8097 | 89.870 | 89.201 | 91.778 | 89.152 | 48.6750 | 48.9455 |
| 13 | 2.4610 | 87.541 | 90.142 | 90.988 | 91.329 | 48.5419 | 48.8767 |
| 14 | 1.9609 | 88.270 | 91.061 | 91.952 | 88.717 | 48.2835 | 48.9576 |
| 15 | 2.6316 | 87.502 | 88.270 | 92.561 | 91.670 | 48.5494 | 48.8638 |
| 16 | 1.0808 | 89.217 | 90.070 | 89.670 | 91.044 | 48.3181 | 48.8677 |
| 17 | 1.2788 | 89.634 | 91.219 | 90.204 | 88.946 | 48.5819 | 48.8342 |
| 18 | 1.6860 | 89.372 | 88.335 | 91.319 | 90.975 | 48.5333 | 48.7112 |
| 19 | 1.6612 | 88.389 | 90.190 | 91.285 | 90.139 | 48.5544 | 48.7529 |
| 20 | 1.9050 | 88.112 | 90.170 | 90.479 | 91.239 | 48.6855 | 48.9912 |
