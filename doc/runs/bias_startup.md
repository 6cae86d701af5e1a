# Bias block start-up from a supply ramp

## 1. Circuit

The bias block of commit 2595631 has no self-biased loop with a zero-current state. The tails of its two
amplifiers hang on an NMOS diode fed by an rppd from VDD, which conducts as soon as vdd passes the diode's
threshold. The V/R amplifier then pulls its output down until RB carries VMID / RB, because its compensation
capacitor holds the output at VDD during the ramp and the input at RB starts at 0 V. The replica amplifier sees
the replica drain at VDD while VBN_CML is low, so it drives VBN_CML up. The block therefore carries no start-up
circuit.

## 2. Runs

The pump bench's supply-ramp runs (`ramp_deck` in `benches/pump.py`) ramp vdd from 0 V linearly over 1 us and
over 50 us and run on for 20 us. The decks carry the bias block with the pump bench's loads and no solver aid
(no `op_aid`, no `rshunt`), so the operating point at t = 0 has every node at 0 V. Trap integration is used, with
the time step held to 0.1 us (note bias-02). The block has started when IREF_CP, IREF_VCO and the unit tail at
Vds 0.3 V lie within 2 % of the block's operating point 20 us after the ramp, and the bench fails otherwise.
Every figure is a schematic figure.

    SIGNOFF_DIR=/tmp/runs/bias/bias_<corner> CORNER=<corner> BENCH_WORKERS=1 python3 benches/pump.py --bias-only

The runs were made on 2026-12-23 between 19:34 and 19:39 UTC, from the worktree's root with the tree as
committed in 2595631, and each ended with exit status 0. They are those of `doc/runs/crossings_bias.md`.

## 3. Results

The following table gives, for each corner and ramp, the outputs 20 us after the ramp's end and the times at
which IREF_VCO and the unit tail first reach 90 % of their end values. The ramp ends at 1 us or 50 us.

| corner | ramp (us) | IREF_CP (uA) | IREF_VCO (uA) | unit tail (uA) | VBN_CML (V) | IREF_VCO at 90 % (us) | unit tail at 90 % (us) | result |
|---|---|---|---|---|---|---|---|---|
| tt         | 1  | 50.11 | 101.68 | 102.5 | 0.7158 | 1.066  | 0.902  | started |
| tt         | 50 | 50.11 | 101.68 | 102.5 | 0.7158 | 45.283 | 44.872 | started |
| ss         | 1  | 42.46 | 86.09  | 82.5  | 0.7654 | 1.102  | 0.907  | started |
| ss         | 50 | 42.46 | 86.09  | 82.5  | 0.7654 | 45.354 | 44.776 | started |
| ff         | 1  | 59.24 | 120.13 | 124.8 | 0.6723 | 1.023  | 0.900  | started |
| ff         | 50 | 59.24 | 120.13 | 124.8 | 0.6723 | 45.220 | 44.918 | started |
| ss_cold    | 1  | 42.58 | 88.28  | 91.2  | 0.7250 | 1.210  | 0.906  | started |
| ss_cold    | 50 | 42.57 | 88.28  | 91.2  | 0.7250 | 45.443 | 45.140 | started |
| ff_hot_low | 1  | 52.58 | 105.74 | 99.9  | 0.7081 | 0.991  | 0.896  | started |
| ff_hot_low | 50 | 52.58 | 105.74 | 99.9  | 0.7081 | 45.198 | 44.414 | started |
| ss_bcs     | 1  | 51.52 | 104.84 | 96.4  | 0.8139 | 0.994  | 0.903  | started |
| ss_bcs     | 50 | 51.50 | 104.84 | 96.4  | 0.8139 | 45.317 | 44.647 | started |
| ff_wcs     | 1  | 48.60 | 98.52  | 104.5 | 0.6373 | 1.205  | 0.901  | started |
| ff_wcs     | 50 | 48.60 | 98.52  | 104.5 | 0.6373 | 45.331 | 44.994 | started |

The block starts at every corner and crossing, including ff, ss_cold and ff_hot_low, from both ramps. The
outputs reach 90 % before the ramp ends, or within 0.21 us after it (IREF_VCO at ss_cold and ff_wcs, 1 us ramp).
