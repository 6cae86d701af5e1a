# ======================================================================================================================
# decks.py  Deck pieces shared by the pump and loop benches
# ======================================================================================================================
import re

import spicerun as sr

PUMP_CELLS    = ["bias", "pfd", "cp", "lf"]
TREF          = 8e-9
T0            = 2e-9          # first REF edge
OFFSET_CYCLES = (8, 20)       # reference cycles averaged


# Bench part: two inverters give an ideal edge (REF, or the accumulator's FB) the slope and delay of a real gate,
# and a second pair measures that delay at the start of a whole-chip run.
SHAPER = """
.subckt bench_shaper IN OUT VDD VSS
XMP1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw1 mid VSS 2f
.ends bench_shaper
"""


# ==================================================================================================================== #
# Pump charge per reference cycle: pfd and cp, VCP held
# ==================================================================================================================== #
def lf_held():
    """A bench copy of subcircuit lf with its C1 devices left out and their node nz brought out as a port, so that
    a bench source there holds VCP's mean voltage while VCP sees the filter's R1, C2 and R3-C3 (as in lock)."""
    text = sr.netlist_text(["lf"])
    m = re.search(r"^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m or m.group(1).split()[:3] != ["VCP", "VTUNE", "VSS"]:
        raise sr.SimError("subcircuit lf (ports VCP VTUNE VSS) not found in the netlist")
    lines = [ln for ln in m.group(2).splitlines() if not re.match(r"^XC1\w*\s", ln, re.I)]
    if not any(re.match(r"^XR1\s+VCP\s+nz\s", ln) for ln in lines):
        raise sr.SimError("subcircuit lf has no XR1 from VCP to nz")
    return ".subckt lf_held VCP VTUNE nz VSS\n" + "\n".join(lines) + "\n.ends lf_held\n"


def offset_deck(vcp, d, vdd, waves, hold, code=1, cycles=OFFSET_CYCLES, max_step="5p"):
    first, last = cycles
    t_end = T0 + last * TREF
    t_a = T0 + first * TREF - 1e-9
    t_b = t_end - 1e-9
    wr = ("wrdata waves.dat v(up) v(dn) v(upb) v(dnb) i(vs) v(xc.dmp) v(xc.ps) v(xc.ns) v(xc.vu) v(xc.vub) v(xc.du) v(xc.dub)"
          " v(xc.vd) v(xc.vdb) v(xc.dd) v(xc.ddb)") if waves else ""
    if hold == "filter":
        hold_lines = f"Xlf vcp vt nzh 0 lf_held\nVs nzh 0 {vcp:.4f}"
    else:
        hold_lines = f"Vs vcp 0 {vcp:.4f}"
    body = f"""
* static offset bench: bias + pfd + cp, VCP held by Vs, FB delayed {d * 1e12:.1f} ps from REF
Vdd vdd 0 {vdd}
Vicp0 icp0 0 {vdd if code & 1 else 0}
Vicp1 icp1 0 {vdd if code & 2 else 0}
Ven en 0 {vdd}
Vvfo vfo 0 0
Xb vdd 0 iref ivco vbn vmid bias
XMd ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vrefi refi 0 pulse(0 {vdd} {T0 - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
Vfbi fbi 0 pulse(0 {vdd} {T0 + d - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
Xsr refi ref vdd 0 bench_shaper
Xsf fbi fb vdd 0 bench_shaper
Cwr ref 0 20f
Cwf fb 0 20f
Xp ref fb up upb dn dnb vdd 0 pfd
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
{hold_lines}
.tran 2p {t_end:.6g} 0 {max_step}
.control
option method=trap
run
meas tran iavg avg i(vs) from={t_a:.6g} to={t_b:.6g}
set wr_singlescale
set wr_vecnames
{wr}
.endc
"""
    return SHAPER + (lf_held() if hold == "filter" else "") + body
