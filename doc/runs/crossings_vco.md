# VCO bench at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The vco bench was run once at each of the four crossings that the three sign-off corners leave out. These runs
are outside CI. Every figure is a schematic figure.

    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/vco.py     # 03:23 UTC, exit status 0
    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/vco.py     # 03:28 UTC, exit status 0
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/vco.py     # 03:33 UTC, exit status 0
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/vco.py     # 03:38 UTC, exit status 0

The runs were made on 2026-12-22 from the project root at commit ce6c42d, on a machine shared with other benches
(load 5 to 7 on 8 cores). The bench script, spice/vco.sp, coil.sp, lf.sp and the devices of cmlbuf.sp are the
same at 41cf0d2. The circuit and method are those of `doc/runs/vco_ss.md`. IREF is a 100 uA bench source and
VBN comes from a unit tail held at 100 uA, so the bias block is not in these runs (section 5).

The corner header is written by benches/spicerun.py from its `CROSSINGS` table. The header of each deck was
read back from the run folder, and each one is what its name says, as the following table shows.

| crossing | MOS (lv and hv) | rppd, rhigh | cap_cmim | HBT | diode | vdd (V) | temperature (C) |
|---|---|---|---|---|---|---|---|
| ss_cold    | mos_ss | res_wcs | cap_wcs | hbt_wcs | dio_ss | 1.14 | -40 |
| ff_hot_low | mos_ff | res_bcs | cap_bcs | hbt_bcs | dio_ff | 1.14 | 105 |
| ss_bcs     | mos_ss | res_bcs | cap_bcs | hbt_bcs | dio_ss | 1.14 | 105 |
| ff_wcs     | mos_ff | res_wcs | cap_wcs | hbt_wcs | dio_ff | 1.26 | -40 |

In ss_bcs and ff_wcs the HBT section follows the passives, although the comment above `CROSSINGS` says that it
follows the MOS process. No block of these benches contains a bipolar device or a diode, so neither choice
moves a figure here. The coil is a plain L, R and C model and does not follow any corner.

## 2. Rows

The following table holds the specification's six VCO rows at each crossing. Every row holds in both modes.

| row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| vco_fmin_filter (GHz)              | <= 3.72 | 3.4570 | 3.5843 | 3.6663 | 3.3673 |
| vco_fmax_filter (GHz)              | >= 3.91 | 4.0629 | 4.1735 | 4.2772 | 3.9968 |
| vco_overlap_filter (% of a step)   | >= 20   | 301    | 475    | 425    | 436    |
| vco_fmin_fallback (GHz)            | <= 3.72 | 3.4797 | 3.5949 | 3.6702 | 3.4035 |
| vco_fmax_fallback (GHz)            | >= 3.91 | 4.0558 | 4.1626 | 4.2712 | 3.9884 |
| vco_overlap_fallback (% of a step) | >= 20   | 316    | 463    | 415    | 448    |

The narrowest margins are fmin at ss_bcs (54 MHz below 3.72 GHz in filter mode) and fmax at ff_wcs (78 MHz
above 3.91 GHz in fallback).

## 3. Start-up, amplitude and tail figures

The table below gives the bench's other figures. The reach margin is the least reach of any band either side of
f(VMID), less s/2 + q and the band's drift from `doc/runs/vco_drift_tt.md`, and it must not be negative.
Squegging fails above 5 % envelope modulation. The amplitude is the largest differential peak over every band
and VTUNE point, and the architecture asks that it stay at or below the pair's Vth at its rest point.

| figure | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| reach margin, filter (MHz)            | >= 0    | 23.6  | 38.2  | 47.2  | 35.5  |
| reach margin, fallback (MHz)          | >= 0    | 34.7  | 43.6  | 54.4  | 43.5  |
| envelope modulation, filter (%)       | <= 5    | 1.02  | 0.13  | 0.38  | 0.17  |
| envelope modulation, fallback (%)     | <= 5    | 0.17  | 0.16  | 0.21  | 0.17  |
| envelope drift, filter (%)            | <= 5    | 0.56  | 0.11  | 0.12  | 0.05  |
| envelope drift, fallback (%)          | <= 5    | 0.08  | 0.09  | 0.07  | 0.09  |
| from rest against preset, filter (MHz)   | <= 2 | 0.09  | 0.21  | -0.02 | -0.04 |
| from rest against preset, fallback (MHz) | <= 2 | 0.10  | 0.64  | 0.36  | 0.36  |
| largest 2A, filter (V)                | <= Vth  | 0.377 | 0.400 | 0.416 | 0.392 |
| largest 2A, fallback (V)              | <= Vth  | 0.442 | **0.446** | 0.447 | 0.473 |
| smallest 2A, filter / fallback (V)    |         | 0.311 / 0.343 | 0.318 / 0.344 | 0.335 / 0.351 | 0.312 / 0.362 |
| pair Vth at rest (V)                  |         | 0.552 | 0.416 | 0.508 | 0.474 |
| alpha, filter                         | <= 0.2  | 0.141 | 0.143 | 0.138 | 0.148 |
| alpha, fallback                       |         | 1.000 | 1.000 | 1.000 | 1.000 |
| tail ripple, filter against fallback  |         | 0.056 | 0.065 | 0.076 | 0.048 |
| CT, filter (pF)                       |         | 81.8  | 68.0  | 68.0  | 81.8  |
| gm Rp,diff/2 against the coil         |         | 3.11  | 2.60  | 2.63  | 3.13  |
| gm Rp,diff/2 against the whole tank   |         | 2.33  | 1.82  | 1.93  | 2.23  |
| Itail at rest, band 3 (mA)            |         | 2.37  | 2.54  | 2.42  | 2.59  |
| VCO power, band 3 (mW)                |         | 2.88  | 3.06  | 2.93  | 3.46  |
| cmlbuf power, each (mW)               |         | 1.13  | 1.14  | 1.07  | 1.34  |
| cmlbuf output common mode (V)         |         | 0.748 | 0.809 | 0.829 | 0.839 |
| cmlbuf swing a side (V)               |         | 0.277 | 0.209 | 0.217 | 0.273 |
| least time steps a cycle              | >= 50   | 55.4  | 53.2  | 52.0  | 56.9  |
| largest VTUNE slip (mV)               | <= 20   | 9.0   | 6.9   | 7.1   | 6.3   |

The from-rest runs needed no rerun, and every preset run settled within its first length. The Vth limit is
missed at ff_hot_low in fallback by 7 % (`doc/notes/cross-01-vco-fallback-amplitude-hot.md`). At ff_wcs the
fallback amplitude equals Vth to within 0.3 mV. Start-up against the whole tank stays below the architecture's
first-cut budget of 3 at every crossing, as it does at ss (`doc/notes/vco-03-start-up-margin.md`), and every
start from rest succeeded.

## 4. Bands

The following tables give f at the three VTUNE points of every band in filter mode, as the bench prints them.

| band | ss_cold 0.25 / 0.57 / 0.89 V | ff_hot_low 0.25 / 0.57 / 0.89 V | ss_bcs 0.25 / 0.57 / 0.89 V | ff_wcs 0.25 / 0.63 / 1.01 V |
|---|---|---|---|---|
| 0 | 3.8007 / 3.9414 / 4.0629 | 3.8710 / 3.9972 / 4.1735 | 3.9754 / 4.1169 / 4.2772 | 3.6806 / 3.8105 / 3.9967 |
| 1 | 3.7459 / 3.8802 / 3.9958 | 3.8266 / 3.9482 / 4.1175 | 3.9274 / 4.0635 / 4.2174 | 3.6310 / 3.7554 / 3.9330 |
| 2 | 3.6921 / 3.8202 / 3.9303 | 3.7823 / 3.8996 / 4.0623 | 3.8795 / 4.0105 / 4.1583 | 3.5822 / 3.7014 / 3.8709 |
| 3 | 3.6419 / 3.7644 / 3.8694 | 3.7407 / 3.8540 / 4.0105 | 3.8347 / 3.9609 / 4.1030 | 3.5365 / 3.6508 / 3.8129 |
| 4 | 3.5918 / 3.7090 / 3.8091 | 3.6987 / 3.8080 / 3.9588 | 3.7893 / 3.9108 / 4.0475 | 3.4908 / 3.6005 / 3.7556 |
| 5 | 3.5455 / 3.6579 / 3.7537 | 3.6597 / 3.7654 / 3.9107 | 3.7474 / 3.8647 / 3.9963 | 3.4485 / 3.5540 / 3.7026 |
| 6 | 3.4998 / 3.6077 / 3.6994 | 3.6209 / 3.7231 / 3.8631 | 3.7056 / 3.8188 / 3.9455 | 3.4066 / 3.5081 / 3.6506 |
| 7 | 3.4570 / 3.5608 / 3.6487 | 3.5843 / 3.6832 / 3.8183 | 3.6663 / 3.7758 / 3.8979 | 3.3673 / 3.4651 / 3.6020 |

Every fallback frequency lies within 36 MHz of the filter-mode frequency at the same point. The next table gives
the fallback frequencies in GHz at the same three points, followed by the largest 2A of the band in V.

| band | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| 0 | 3.8012 / 3.9383 / 4.0558 / 0.417 | 3.8705 / 3.9932 / 4.1626 / 0.404 | 3.9743 / 4.1148 / 4.2712 / 0.432 | 3.6911 / 3.8148 / 3.9884 / 0.444 |
| 1 | 3.7485 / 3.8791 / 3.9911 / 0.421 | 3.8271 / 3.9448 / 4.1064 / 0.410 | 3.9263 / 4.0611 / 4.2106 / 0.433 | 3.6452 / 3.7635 / 3.9284 / 0.451 |
| 2 | 3.6974 / 3.8221 / 3.9290 / 0.423 | 3.7841 / 3.8971 / 4.0515 / 0.414 | 3.8787 / 4.0079 / 4.1510 / 0.432 | 3.6002 / 3.7134 / 3.8705 / 0.454 |
| 3 | 3.6501 / 3.7697 / 3.8721 / 0.429 | 3.7440 / 3.8526 / 4.0001 / 0.421 | 3.8344 / 3.9585 / 4.0954 / 0.436 | 3.5583 / 3.6671 / 3.8170 / 0.460 |
| 4 | 3.6034 / 3.7182 / 3.8163 / 0.429 | 3.7036 / 3.8082 / 3.9495 / 0.424 | 3.7897 / 3.9089 / 4.0401 / 0.434 | 3.5163 / 3.6210 / 3.7647 / 0.461 |
| 5 | 3.5607 / 3.6713 / 3.7656 / 0.435 | 3.6664 / 3.7672 / 3.9025 / 0.432 | 3.7487 / 3.8635 / 3.9891 / 0.439 | 3.4777 / 3.5787 / 3.7164 / 0.467 |
| 6 | 3.5187 / 3.6254 / 3.7161 / 0.437 | 3.6295 / 3.7268 / 3.8567 / 0.438 | 3.7081 / 3.8186 / 3.9391 / 0.441 | 3.4394 / 3.5370 / 3.6693 / 0.469 |
| 7 | 3.4797 / 3.5829 / 3.6703 / 0.442 | 3.5949 / 3.6889 / 3.8137 / 0.446 | 3.6702 / 3.7769 / 3.8925 / 0.447 | 3.4035 / 3.4980 / 3.6252 / 0.473 |

The Kvco segments below and above VMID at ff_hot_low are 394 and 551 MHz/V in band 0, a wider spread than at ff.
The seven-point sweep that judges the Kvco spread over the landing range (`make vco-sweep`) was not run at the
crossings.

## 5. Tail current from the bias block

In the product, IREF comes from the bias block's constant-gm output IREF_VCO, not from a fixed 100 uA. The
bias block's outputs were read at each corner and crossing by its operating point, with the loads of the pump
bench's `bias_deck`, using this command.

    for c in tt ss ff ss_cold ff_hot_low ss_bcs ff_wcs; do CORNER=$c python3 -c "
    import sys; sys.path.insert(0,'benches')
    import pump, spicerun as sr
    r = sr.run(pump.bias_deck(sr.corner()['vdd']), sr.run_dir('cross_bias'), expect=['iref_vco','iref_cp','vbn_cml'])
    print('$c', 'iref_vco_ua = %.2f' % (r['iref_vco']*1e6), 'iref_cp_ua = %.2f' % (r['iref_cp']*1e6), 'vbn = %.4f' % r['vbn_cml'], 'itail_03_ua = %.2f' % (r['itail_03']*1e6))
    "; done

The following table lists the outputs. The unit CML tail is a 2/0.5 um NMOS at VBN_CML with 0.3 V on its drain.

| output | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| IREF_VCO (uA)       | 100.9 | 110.4 | 97.2  | 64.4  | 154.1 | 144.5 | 74.7  |
| unit CML tail (uA)  | 101.7 | 99.6  | 102.6 | 68.2  | 129.8 | 117.1 | 80.3  |
| VBN_CML (V)         | 0.714 | 0.825 | 0.634 | 0.676 | 0.808 | 0.886 | 0.592 |
| IREF_CP (uA)        | 50.0  | 42.5  | 59.0  | 42.4  | 52.7  | 51.6  | 48.4  |

The vco bench was then run again at each crossing with its IREF source set to the bias block's IREF_VCO at that
crossing, in its own folder, as follows (`A` is the current in amperes).

    CORNER=<crossing> BENCH_WORKERS=2 SIGNOFF_DIR=build/cross/iref_<crossing> python3 -c "import sys; sys.path.insert(0, 'benches'); import vco; vco.IREF_A = <A>; sys.argv = ['vco.py']; vco.main()"

These four runs (03:46 to 04:05 UTC, each exit status 0) gave the figures in the next table.

| figure | limit | ss_cold, 64.4 uA | ff_hot_low, 154.1 uA | ss_bcs, 144.5 uA | ff_wcs, 74.7 uA |
|---|---|---|---|---|---|
| vco_fmin_filter / _fallback (GHz) | <= 3.72 | 3.4614 / 3.4765 | 3.5740 / 3.5819 | 3.6637 / 3.6679 | 3.3709 / 3.3984 |
| vco_fmax_filter / _fallback (GHz) | >= 3.91 | 4.0601 / 4.0540 | 4.1329 / 4.1220 | 4.2583 / 4.2513 | 3.9992 / 3.9951 |
| vco_overlap_filter / _fallback (%) | >= 20 | 306 / 320 | 417 / 405 | 395 / 379 | 443 / 463 |
| reach margin, filter / fallback (MHz) | >= 0 | 26.0 / 36.9 | 33.5 / 37.6 | 47.0 / 48.2 | 34.9 / 43.6 |
| envelope modulation, filter / fallback (%) | <= 5 | 0.31 / 0.14 | 0.14 / 0.12 | 0.11 / 0.12 | 0.16 / 0.17 |
| largest 2A, filter / fallback (V) | <= Vth | 0.239 / 0.270 | **0.595 / 0.633** | **0.590 / 0.629** | 0.293 / 0.350 |
| smallest 2A, filter / fallback (V) | | 0.193 / 0.210 | 0.483 / 0.508 | 0.494 / 0.518 | 0.228 / 0.262 |
| pair Vth at rest (V) | | 0.553 | 0.414 | 0.507 | 0.475 |
| alpha, filter | <= 0.2 | 0.109 | 0.169 | 0.169 | 0.125 |
| gm Rp,diff/2 against the whole tank | | 1.82 | 2.29 | 2.35 | 1.91 |
| Itail at rest, band 3 (mA) | | 1.56 | 3.80 | 3.43 | 1.98 |
| VCO power, band 3 (mW) | | 1.89 | 4.60 | 4.18 | 2.63 |

The six rows still hold, and every start from rest succeeded. With the bias block's current the amplitude passes
Vth by 44 to 53 % at ff_hot_low and by 16 to 24 % at ss_bcs in every band, and it falls to 0.19 to 0.27 V
differential at ss_cold, which is about 0.1 V a side into the buffers. The cause and the proposed mend are in
`doc/notes/cross-02-bias-current-at-crossings.md`.

## 6. Bench time

The following table gives the time of each bench run as the bench's own ledger and the wall clock measured it.

| crossing | simulated (ns) | ngspice core-seconds | core-minutes | wall (s) |
|---|---|---|---|---|
| ss_cold    | 880 | 610 | 10.2 | 306 |
| ff_hot_low | 880 | 569 | 9.5  | 286 |
| ss_bcs     | 880 | 662 | 11.0 | 332 |
| ff_wcs     | 880 | 671 | 11.2 | 337 |

The rate is 0.65 to 0.76 core-seconds per simulated ns, against a budget of 10 core-minutes a corner. The runs
with the bias block's current took 530 to 583 core-seconds each.

## 7. Not run

The seven-point sweep, the drift run and the once-off checks were not run at the crossings. The loop benches,
which put the bias block in front of the VCO, are outside this record.

## 8. Amplitude calibration at the crossings

The amplitude calibration (spice/ampcal.sp) was run at ff_hot_low and ss_cold with a 100 uA bench source on
IREF_IN, both tail modes and bands 0 and 7, with the commands of `doc/runs/ampcal.md` section 4. The following
table gives the range of 2A at the code that the search chose (schematic).

| crossing | codes chosen | 2A / Vth | gm Rp,diff / 2 | within 0.8 to 1.0 Vth |
|---|---|---|---|---|
| ff_hot_low | 1 to 3 | 0.897 to 0.971 | 1.75 to 2.01 | every case |
| ss_cold    | 3 to 7 | 0.735 to 1.011 | 2.27 to 3.04 | two of four |

At ss_cold the detector's threshold moved by about 20 % between the tail modes
(`doc/notes/amp-03-detector-reads-the-waveform-shape.md`). ss_bcs and ff_wcs were not run.
