# Run: quad bench at ss on the extracted quadgen

The quad rows are judged on cmlbuf a (schematic) driving the extracted quadgen, from the tank's own drive at ss
(0.1731 V a side through 87.7 ohm), with the kit's mismatch in both blocks and 20 samples. The run below used
the layout and netlist of commit 0927fb9 (the preamplifier converters, `doc/runs/quad_converter_ss.md`),
extracted by `make div2-layout`, and is the signoff run of the rows.

    make div2-layout
    BENCH_WORKERS=7 signoff sim signoff/baztailpll.toml quad --corner ss --out build/signoff/quad_ext_ss

It ran on 2026-12-23 from 13:56 to 14:03 UTC (7 minutes, 43 core-minutes) beside the whole-transistor loop run.
Each sample's log says "quadgen: extracted netlist, cmlbuf: schematic".

## 1. Rows

The rows' figures are the worst of the 20 samples. All three are met.

| row | limit | figure | sample |
|---|---|---|---|
| quad_err | at most 2 deg | 1.4789 deg | 15 |
| duty_min | at least 48 % | 48.7476 % | 20 |
| duty_max | at most 52 % | 49.1245 % | 18 |

The 80 spacings of the 20 samples have a standard deviation of 0.55 deg about 90 deg, and quadgen draws 8.48
to 8.58 mW at ss.

## 2. Samples

The spacings are the mean spacings of consecutive rising edges over the 20 measured output periods.

| sample | quad_err (deg) | in>qn | ip>qp | qn>ip | qp>in | duty least (%) | duty greatest (%) |
|---|---|---|---|---|---|---|---|
| 1 | 0.3792 | 89.821 | 90.035 | 89.771 | 90.372 | 48.787 | 48.980 |
| 2 | 0.3445 | 89.827 | 89.851 | 89.987 | 90.336 | 48.761 | 48.926 |
| 3 | 0.6137 | 89.700 | 89.452 | 90.272 | 90.578 | 48.891 | 49.020 |
| 4 | 0.4424 | 89.646 | 89.765 | 90.180 | 90.410 | 48.798 | 48.900 |
| 5 | 0.9910 | 89.667 | 89.031 | 90.588 | 90.712 | 48.816 | 48.887 |
| 6 | 1.0746 | 91.057 | 90.421 | 89.259 | 89.264 | 48.756 | 48.949 |
| 7 | 0.4371 | 90.112 | 90.239 | 90.066 | 89.583 | 48.874 | 48.919 |
| 8 | 0.6258 | 89.382 | 89.815 | 90.559 | 90.243 | 48.856 | 48.955 |
| 9 | 0.7836 | 90.427 | 90.419 | 89.274 | 89.884 | 48.840 | 49.005 |
| 10 | 0.4050 | 89.856 | 89.890 | 90.362 | 89.889 | 48.881 | 49.004 |
| 11 | 1.4247 | 89.235 | 88.602 | 91.125 | 91.040 | 48.764 | 48.957 |
| 12 | 0.9723 | 89.286 | 89.068 | 90.922 | 90.726 | 48.832 | 48.989 |
| 13 | 0.4442 | 89.567 | 89.585 | 90.442 | 90.405 | 48.811 | 48.943 |
| 14 | 0.2698 | 90.078 | 90.046 | 89.756 | 90.119 | 48.868 | 48.960 |
| 15 | 1.4789 | 88.853 | 89.008 | 90.752 | 91.391 | 48.820 | 48.939 |
| 16 | 0.6917 | 90.296 | 90.299 | 90.060 | 89.347 | 48.855 | 48.948 |
| 17 | 0.5819 | 89.552 | 89.796 | 90.495 | 90.160 | 48.821 | 48.918 |
| 18 | 0.2200 | 89.976 | 89.931 | 89.902 | 90.193 | 48.841 | 49.124 |
| 19 | 0.7599 | 89.365 | 89.422 | 90.515 | 90.702 | 48.839 | 48.961 |
| 20 | 0.3816 | 90.253 | 89.893 | 90.221 | 89.634 | 48.748 | 49.052 |

## 3. Schematic and extraction

The stand-alone runs of the same design on its schematic give a spacing sigma of 0.92 to 1.19 deg at ss
(`doc/runs/quad_converter_ss.md`). The kit's mismatch model draws a width and a length deviation (4 nm and
2 nm sigma) once for every instance, besides its area-scaled threshold and mobility terms. The schematic holds
each device as one instance of several fingers, and the extraction holds every finger as an instance of its own,
so the extraction averages the length and width deviations over the fingers. At L = 0.13 um a 2 nm deviation is
1.5 % of the length. The design run with each clock device split into eight one-finger instances (file
`doc/runs/quad_converter/v10_clock_fingers.sp`) gave a clock-pair share of 0.58 deg against 0.87 deg
(`doc/runs/quad_converter_ss.md`, section 8), which accounts for much of the difference.

## 4. The former design

The former quadgen (three CMOS stages a converter, layout and netlist of commit 25980aa) gave 2.6316 deg worst
of 20 (sample 15, 4 samples outside the limit), a spacing sigma of 1.29 deg, duty cycles of 48.21 to 49.04 % and
5.64 to 5.71 mW at ss with the same command on 2026-12-22.
