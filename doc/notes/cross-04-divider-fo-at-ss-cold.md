# cross-04: at ss_cold div23_cml's FO drops a pulse from 4.2 GHz, and the divider bench finds no operating point

**Seen.** At ss_cold (ss devices, wcs passives, 1.14 V, -40 C) every deck of the divider bench fails in its
operating point. With the solver aid of the loop benches the decks converge, and the chain divides right at
3.75 and 3.875 GHz and at the fastest band (4.063 GHz), but not at 4.2 GHz or above for N = 31, short of the
architecture's 1.05 times the fastest band (4.27 GHz). N = 30, which never swallows, divides right at 4.4 GHz.
With the bias block's own IREF and VBN at ss_cold the chain already counts 35 instead of 31 at 4.06 GHz, the top
of band 0 there. All figures are schematic figures (`doc/runs/crossings_divider.md` section 3).

**Cause of the miscount.** In a failing run at 4.2 GHz the CML latches and the coupled node xf of the FO
converter switch right, with one divide-by-three period in each swallow. The CMOS chain behind xf (a
self-biased inverter f1, then f2, f3 and FO) loses the short half period that follows the long one. After the
long period f1 swings only between 0.26 and 0.94 V, f2 reaches 0.76 V, and f3 falls to 0.54 V, which does not
take FO across, so FO shows a period of five input cycles. This is the loss of `doc/notes/cml-03-fo-converter-lost-pulse.md`, which
appeared at 4.6 GHz at ss. At ss_cold it moves down because the self-biased stages sit at mid-supply with
almost no overdrive. An operating point of the first stage's 3/6 um inverter, input tied to output, gives the
figures in the table.

    for c in tt ss ss_cold ff_hot_low; do CORNER=$c python3 -c "
    import sys; sys.path.insert(0, 'benches'); import spicerun as sr
    vdd = sr.corner()['vdd']
    body = f'''Vdd vdd 0 {vdd}
    XMn x x 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
    XMp x x vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
    .control
    op
    let vtrip = v(x)
    let idd = -i(vdd)
    let vthn = @n.xmn.nsg13_lv_nmos[vth]
    let vthp = @n.xmp.nsg13_lv_pmos[vth]
    let gmn = @n.xmn.nsg13_lv_nmos[gm]
    let gmp = @n.xmp.nsg13_lv_pmos[gm]
    print vtrip idd vthn vthp gmn gmp
    .endc
    '''
    r = sr.run(sr.deck(body, cells=[]), sr.run_dir('cross_inverter'), expect=['vtrip', 'idd'])
    print('$c', ' '.join('%s = %.4g' % (k, r[k]) for k in ('vtrip', 'idd', 'vthn', 'vthp', 'gmn', 'gmp')))
    "; done

| corner | trip point (V) | current (uA) | NMOS / PMOS Vth (V) | NMOS / PMOS gm (mS) |
|---|---|---|---|---|
| tt         | 0.607 | 73.3  | 0.445 / 0.415 | 0.71 / 0.69 |
| ss         | 0.571 | 42.4  | 0.460 / 0.430 | 0.45 / 0.44 |
| ss_cold    | 0.570 | 13.5  | 0.513 / 0.519 | 0.24 / 0.27 |
| ff_hot_low | 0.584 | 132.4 | 0.356 / 0.299 | 0.95 / 0.91 |

At ss_cold both devices have about 55 mV of overdrive at the trip point, and the stage carries a third of its
ss current, so it cannot slew through a half period of 119 ps after it has settled at a rail. Scratch runs with
the second stage, or the first two stages, twice as wide did not divide right at 4.27 GHz either.

**Cause of the operating point failure.** The bench goes straight to source stepping (`gminsteps=0`), which
fails at ss_cold after a singular matrix inside cmlbuf d's gate resistor. At -40 C the ss devices leak least of
all the cases, which is the condition of `doc/notes/loop-05-ff-operating-point.md`. With `spicerun.OP_AID` the
operating point converges.

**Mend, proposed.** The FO converter should not depend on its devices' threshold against half the supply. A
differential CML-to-CMOS stage fed by both Q1 outputs, with its current set by a VBN tail and a PMOS mirror
load, keeps its speed at every corner, and the inverters behind it then see a full swing. The cell's own bench
must then show the chain dividing right to 1.05 times the fastest band at ss_cold and at ss with the bias block's
VBN. The divider bench should pass `op_aid=True` (or add `spicerun.OP_AID`) as the loop benches do, which moves
no figure at tt (`doc/runs/top_op_tt.md`).

**Fix.** The FO converter is a differential stage on a unit VBN tail with PMOS and NMOS mirror loads, whose
rail-to-rail output is AC-coupled into the self-biased inverter and three inverters
(`doc/notes/cml-10-fo-converter-on-a-tail.md`). Every deck of the divider bench carries `spicerun.OP_AID`, and
`--bias` takes VBN and the tank amplitude from the bias block. The table gives the divider bench at ss_cold with
the bias block's own currents (`doc/runs/crossings_divider.md` section 5, schematic).

| figure | constant-gm bias | replica bias |
|---|---|---|
| unit CML tail (uA), drive amplitude a side (V) | 68.16, 0.1136 | 91.19, 0.1583 |
| N = 30 and 31 at 3.75, 3.875, 4.063 (fastest band) and 4.266 GHz (1.05 x) | right | right |
| N = 30 and 31 at 4.4 GHz | right | right |
| fmax (GHz) | 4.600 | 4.400 or more (sweep stopped) |
| div23_cml power at 3.875 GHz, N = 31 (mW) | 1.868 | 1.909 |

The cell takes 2.639 mW at tt against 2.442 mW before (`doc/runs/divider_tt.md`).
