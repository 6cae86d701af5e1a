# Amplitude calibration of the VCO (ampcal)

## 1. Design

ampcal sits between the bias block's IREF_VCO and the VCO's IREF pin. It takes IREF_VCO into an NMOS diode of
its own, copies it through eight thermometer-coded NMOS legs and a PMOS mirror of gain 4, and sources the result
into the VCO's diode, so that the VCO's tail current scales with the trim code. A 3-bit code from the logic is
decoded by kit gates, so the table is monotonic by construction. The code steps are near 1.12 to 1.13 a code.

The flag AMP_HI compares the tank's amplitude with a replica of the cross-coupled pair's Vth. The replica is an
NMOS of the pair's type and length (1 um by 0.13 um) with its gate and drain at VDD and its source on a 16 uA
sink, which is the pair at its rest point at a like density. Its gate-source voltage follows the pair's Vth at rest
with process, temperature and supply, and it sits at a like source-bulk voltage. It does not follow the pair's
mismatch, nor the tail current's own effect on the pair's Vth, which moves by under 2 mV over the codes
(section 4). A resistive tap takes 0.28 of it below VDD, and that tap biases two small NMOS followers whose gates are
coupled to OUTP and OUTN by 40 fF each. Their common source holds the positive peak of either side on 100 fF with
a 1 uA bleed. A third follower with its gate at VDD and twice the bleed gives the reference, and a two-stage
comparator with a Schmitt inverter gives AMP_HI. When AMP_HI is 1, a PMOS shorts part of the tap's upper arm, so
the falling threshold lies a little below the rising one.

The logic reads AMP_HI in SEARCH after the band is chosen. It runs a successive approximation from the MSB, with
code 4 as the first trial, and keeps the largest code whose trial reads AMP_HI = 0.

## 2. Ports

The following table lists the cell's ports, their levels and their loads (schematic, from the runs of section 3
and 4).

| port | direction | level | notes |
|---|---|---|---|
| OUTP, OUTN | input | tank common mode at VDD, 2A up to about 0.55 V differential peak | load 4.4 fF and 73 kOhm a side at 3.8 GHz, tt |
| IREF_IN | current input | 85 to 115 uA sunk; the node sits at 0.411 V (tt), 0.462 V (ss_cold) | fed by IREF_VCO, a PMOS source |
| IREF_OUT | current output | 0.78 to 1.79 x IREF_IN at tt; the node sits at 0.52 to 0.65 V (tt), 0.57 to 0.67 V (ss_cold) | into the VCO's IREF pin |
| A0, A1, A2 | CMOS inputs | 0 or VDD, A2 the MSB, a higher code gives more current | each drives kit gate inputs |
| AMP_HI | CMOS output | 0 or VDD, 1 for an amplitude above the threshold | read through a synchroniser |
| VDD, VSS | supply | 1.14 to 1.26 V | |

## 3. Code table

The code table is read by an operating point at every code, with ampcal feeding the VCO at rest (band 3, filter
mode, VTUNE at VMID) and 100 uA on IREF_IN. The commands are these.

    CORNER=tt      SIGNOFF_DIR=/tmp/runs/ampcal/table_tt      python3 benches/vco.py --run ampcal-table
    CORNER=ss_cold SIGNOFF_DIR=/tmp/runs/ampcal/table_ss_cold python3 benches/vco.py --run ampcal-table

The next table gives IREF_OUT, its ratio to IREF_IN, and ampcal's supply current, which includes IREF_OUT.

| code | IREF_OUT tt (uA) | IREF_OUT / IREF_IN tt | step tt | supply tt (uA) | IREF_OUT / IREF_IN ss_cold | step ss_cold |
|---|---|---|---|---|---|---|
| 0 | 77.6  | 0.776 |       | 129.0 | 0.725 |       |
| 1 | 87.9  | 0.879 | 1.131 | 141.7 | 0.811 | 1.118 |
| 2 | 99.3  | 0.993 | 1.130 | 156.0 | 0.908 | 1.120 |
| 3 | 112.0 | 1.120 | 1.128 | 171.9 | 1.017 | 1.120 |
| 4 | 126.1 | 1.261 | 1.126 | 189.7 | 1.140 | 1.121 |
| 5 | 141.9 | 1.419 | 1.125 | 209.5 | 1.279 | 1.122 |
| 6 | 159.6 | 1.596 | 1.125 | 231.7 | 1.435 | 1.123 |
| 7 | 179.2 | 1.792 | 1.123 | 256.4 | 1.611 | 1.123 |

The range runs from 0.73 to 1.79 times IREF_IN, so that IREF_VCO's assumed 85 to 115 uA is covered from the
smallest current that ff_hot_low needs to the largest that ss_cold needs. Code 4 carries 1.26 times IREF_IN at
tt, not 1.0, because the needed range is not centred on 100 uA (ss_cold needs about 1.7 times the current of
ff_hot_low at the same IREF_IN), and a table with code 4 at 1.0 would need steps of 1.2 above it. At tt the
calibration settles near code 2, which carries 99 uA.

## 4. Calibration at the corners

The bench runs the logic's search itself. Each trial starts the VCO with ampcal from a preset amplitude at the
trial's code (the operating point at that code sets the tail filter), runs 50 ns, and reads AMP_HI at the end,
which must lie at a rail and not cross VDD/2 in the last 10 ns. The code chosen after three trials is run once
more where it was not a trial. Vth is the pair's model threshold at the rest point of the chosen code, and the
start-up ratio is gm x Rp,diff / 2 from that rest point, with Rp,diff from the tank's .ac conductance at the
measured frequency (the vco bench's definition, taken at the case's band instead of band 3). VTUNE is held at
VMID behind the loop filter, IREF_IN is a 100 uA bench source, and AMP_HI drives a kit inverter. The runs were
made with these commands, the first two at commit 4ccf28e and the others with the bench of the following
commit, which only reports a failed case in its row instead of stopping.

    CORNER=ff_hot_low BENCH_WORKERS=1 SIGNOFF_DIR=/tmp/runs/ampcal/r2_ff_hot_low python3 benches/vco.py --run ampcal   # 20:42 UTC, exit 0
    CORNER=ss_cold    BENCH_WORKERS=1 SIGNOFF_DIR=/tmp/runs/ampcal/r2_ss_cold    python3 benches/vco.py --run ampcal   # 20:55 UTC, exit 1
    CORNER=tt         BENCH_WORKERS=2 SIGNOFF_DIR=/tmp/runs/ampcal/r2_tt         python3 benches/vco.py --run ampcal   # 21:09 UTC, exit 1
    CORNER=ss         BENCH_WORKERS=2 SIGNOFF_DIR=/tmp/runs/ampcal/r2_ss         python3 benches/vco.py --run ampcal   # 21:16 UTC, exit 0
    CORNER=ff         BENCH_WORKERS=2 SIGNOFF_DIR=/tmp/runs/ampcal/r2_ff         python3 benches/vco.py --run ampcal   # 21:27 UTC, exit 1

The following table gives each case as the bench prints it (schematic). A trial is written as code: AMP_HI.

| corner | mode | band | trials | code | IREF_OUT (uA) | f (GHz) | 2A (V) | Vth (V) | 2A / Vth | gm Rp,diff / 2 | ampcal (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | filter   | 0 | 4: 1, 2: 0, 3: 0 | 3 | 117.5 | 3.9917 | 0.4034 | 0.4155 | 0.971 | 2.01 | 0.235 |
| ff_hot_low | filter   | 7 | 4: 1, 2: 0, 3: 1 | 2 | 103.7 | 3.6800 | 0.3770 | 0.4152 | 0.908 | 1.88 | 0.194 |
| ff_hot_low | fallback | 0 | 4: 1, 2: 0, 3: 1 | 2 | 103.7 | 3.9897 | 0.3799 | 0.4160 | 0.913 | 1.87 | 0.196 |
| ff_hot_low | fallback | 7 | 4: 1, 2: 1, 1: 0 | 1 | 91.2  | 3.6882 | 0.3730 | 0.4157 | 0.897 | 1.75 | 0.200 |
| ss_cold    | filter   | 0 | 4: 0, 6: 0, 7: 0 | 7 | 161.1 | 3.9426 | 0.5565 | 0.5507 | **1.011** | 3.04 | 0.276 |
| ss_cold    | filter   | 7 | 4: 0, 6: 0, 7: 0 | 7 | 161.1 | 3.5579 | 0.5450 | 0.5499 | 0.991 | 2.90 | 0.274 |
| ss_cold    | fallback | 0 | 4: 0, 6: 1, 5: 0 | 5 | 127.9 | 3.9367 | 0.4775 | 0.5515 | 0.866 | 2.68 | 0.223 |
| ss_cold    | fallback | 7 | 4: 1, 2: 0, 3: 0 | 3 | 101.7 | 3.5808 | 0.4057 | 0.5516 | **0.735** | 2.27 | 0.182 |
| tt         | filter   | 0 | failed, AMP_HI crossed VDD/2 late in a trial | | | | | | | | |
| tt         | filter   | 7 | 4: 0, 6: 1, 5: 1 | 4 | 126.1 | 3.6140 | 0.4526 | 0.4972 | 0.910 | 2.32 | 0.229 |
| tt         | fallback | 0 | 4: 1, 2: 0, 3: 0 | 3 | 112.0 | 3.9587 | 0.4277 | 0.4984 | 0.858 | 2.23 | 0.208 |
| tt         | fallback | 7 | 4: 1, 2: 0, 3: 1 | 2 | 99.3  | 3.6292 | 0.4153 | 0.4981 | 0.834 | 2.06 | 0.199 |
| ss         | filter   | 0 | 4: 0, 6: 1, 5: 0 | 5 | 136.4 | 3.9394 | 0.4589 | 0.5074 | 0.904 | 2.28 | 0.237 |
| ss         | filter   | 7 | 4: 0, 6: 1, 5: 0 | 5 | 136.4 | 3.5624 | 0.4513 | 0.5065 | 0.891 | 2.16 | 0.237 |
| ss         | fallback | 0 | 4: 0, 6: 1, 5: 1 | 4 | 121.3 | 3.9363 | 0.4354 | 0.5079 | 0.857 | 2.13 | 0.215 |
| ss         | fallback | 7 | 4: 1, 2: 0, 3: 0 | 3 | 107.8 | 3.5785 | 0.4105 | 0.5075 | 0.809 | 1.92 | 0.202 |
| ff         | filter   | 0 | 4: 0, 6: 1, 5: 1 | 4 | 133.5 | 3.9719 | 0.4929 | 0.4730 | **1.042** | 2.64 | 0.258 |
| ff         | filter   | 7 | 4: 1, 2: 0, 3: 0 | 3 | 118.5 | 3.6575 | 0.4572 | 0.4727 | 0.967 | 2.47 | 0.228 |
| ff         | fallback | 0 | 4: 1, 2: 0, 3: 1 | 2 | 104.9 | 3.9674 | 0.4271 | 0.4739 | 0.901 | 2.33 | 0.207 |
| ff         | fallback | 7 | 4: 1, 2: 1, 1: 0 | 1 | 92.7  | 3.6722 | 0.4218 | 0.4736 | 0.891 | 2.19 | 0.218 |

The search itself works as the logic will run it, and the table is monotonic at every corner run. ff_hot_low
and ss meet the window in every case, and tt in the three cases that finished. The window of 0.8 to 1.0 Vth is
missed at ss_cold in two cases and at ff in filter mode, band 0 (1.042 Vth), and at tt the comparator had not settled in one trial of
filter mode, band 0. At ss_cold in filter mode AMP_HI read 0 at 1.01 Vth, while in fallback it read 1 at 0.83
Vth, so the threshold moves with the tail mode by about 20 %. The single-sided peak detector reads the upper
half-swing of each side, whose ratio to 2A / 2 depends on the waveform's shape
(`doc/notes/amp-03-detector-reads-the-waveform-shape.md`). The design is therefore not finished. The earlier
cut's failures are in `doc/notes/amp-01-step-legs-narrow.md` and `doc/notes/amp-02-comparator-slow-at-ff-hot-low.md`.

## 5. Settle time of a trial

One case at tt (fallback, band 7) was run with the codes 4, 2 and 3 in turn in a single transient, each held for
300 ns, with this command (20:42 UTC, commit 4ccf28e, exit 0, schematic).

    CORNER=tt BENCH_WORKERS=1 SIGNOFF_DIR=/tmp/runs/ampcal/r2_settle_tt python3 benches/vco.py --run ampcal-settle --bands 7 --modes fallback --codes 4,2,3 --dwell 300

The next table gives the time after each code step until the envelope stays within 1 % of its value at the
end of the step.

| step | envelope at the end (V) | within 1 % after (ns) | REF cycles |
|---|---|---|---|
| code 4 to 2 | 0.4143 | 219.2 | 27.4 |
| code 2 to 3 | 0.4675 | 168.3 | 21.0 |

The time is set by the VCO's own reference filter (20 kOhm and 3 pF) and not by ampcal. In the fresh-start
trials of section 4 AMP_HI made its last edge at most 27.4 ns after the preset start, of which the envelope
took about 10 ns. A trial should therefore wait 32 REF cycles (256 ns) at least, and 40 cycles (320 ns) keeps
room for the filter's wcs resistor and capacitor (about 20 % slower) and a slow comparator decision. In this run
AMP_HI stayed at 1 through code 2 (2A at 0.83 Vth), where the fresh-start trial at code 2 read 0 (section 4).
The falling threshold therefore lies further below the rising one than the tap's hysteresis step, and the cause
was not found in the time. A code step of one and two codes was run, not the worst case of a code 4 to 0 step.

## 6. Power and load on the tank

ampcal draws 189.7 uA at tt from its supply at code 4 (0.228 mW) and 156.0 uA at code 2 (0.187 mW), of which
IREF_OUT is 126.1 and 99.3 uA (section 3). The rest, 56 to 64 uA (70 to 76 uW), is the trim's leg branch, the
replica and the detector. In the calibration runs it drew 0.18 to 0.28 mW at the chosen code, 0.20 to 0.23 mW at tt. The detector loads
each side of the tank with 4.39 fF and 73 kOhm at 3.8 GHz at tt (4.44 fF and 103 kOhm at ss_cold), read by the
code-table run of section 3 as the current through a 0 V source in series with each input. Against the tank's
about 3.5 pF a side, this moves the frequency by about 2 MHz.

## 7. Not run

The calibration was not run at ss_bcs and ff_wcs, nor at IREF_IN of 85 and 115 uA. No Monte Carlo was run. The followers (2 um by 0.25 um) and the
replica (1 um by 0.13 um) have a Vth spread of about 5.5 and 11 mV each by the kit's mismatch figures, which
alone moves the threshold by about 5 % (one sigma). The noise that the trim adds to the tail was not simulated.
The code table was read at tt and ss_cold only. ampcal is not in pll_top and not in any signoff configuration,
and the vco bench's default run is unchanged.
