#!/usr/bin/env python3
# ======================================================================================================================
# cross_diag.py  Diagnostic decks for the crossing misses
# ======================================================================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402
import vforce  # noqa: E402

RC_BODY = """
Vr a 0 0.5
XR a 0 0 rhigh w=0.5u l=2.7u b=0
Vp p 0 0.5
XP p 0 0 rppd w=0.5u l=14u b=0
Vc c 0 dc 0 ac 1
XC c 0 cap_cmim w=2.5u l=2.5u
.control
op
let r_ohm = -0.5/i(vr)
let rp_ohm = -0.5/i(vp)
print r_ohm rp_ohm
ac lin 1 1e6 1e6
let c_ff = imag(-i(vc))/(2*pi*1e6)*1e15
print c_ff
.endc
"""

O1_DEVICES = {"XMBO1": "a", "XMBO2": "b", "XMBC3": "c", "XMBC4": "d", "XMFN2": "e", "XMFP2": "f"}


def pfd_rc():
    """R at 0.5 V and C at 1 MHz of the pfd's delay devices, with an rppd of 0.5/14 um beside them."""
    c = sr.corner()
    v = sr.run(sr.deck(RC_BODY, "pfd delay R and C", []), sr.run_dir("diag_pfd_rc"), "rc",
               ["r_ohm", "rp_ohm", "c_ff"])
    print(f"{c['point']}: rhigh 0.5/2.7 um = {v['r_ohm']:.0f} ohm, cap_cmim 2.5 x 2.5 um = {v['c_ff']:.2f} fF, "
          f"R C = {v['r_ohm'] * v['c_ff'] * 1e-3:.1f} ps; rppd 0.5/14 um = {v['rp_ohm']:.0f} ohm, "
          f"rppd C = {v['rp_ohm'] * v['c_ff'] * 1e-3:.1f} ps")


def vforce_op():
    """The vforce deck as an operating point, with the current into the cp's node o1 from each device on it."""
    c = sr.corner()
    t = vforce.deck(c["vdd"], 0.0)
    t = re.sub(r"^\.ic .*$", "", t, flags=re.M)
    t = re.sub(r"^\.tran .*$", "", t, flags=re.M)
    for dev, k in O1_DEVICES.items():
        t, n = re.subn(r"^(%s\s+)o1(\s)" % dev, r"\g<1>o1%s\2" % k, t, flags=re.M)
        if n != 1:
            raise sr.SimError(f"device {dev} on node o1 not found in subcircuit cp")
    t = t.replace(".ends cp", "\n".join(f"Vq{k} o1 o1{k} 0" for k in O1_DEVICES.values()) + "\n.ends cp", 1)
    lets = "\n".join(f"let i_{k} = i(v.xc.vq{k}) * 1e9" for k in O1_DEVICES.values())
    t = re.sub(r"\.control.*?\.endc", f""".control
op
let voff_mv = (v(vcp) - v(vmid)) * 1e3
{lets}
print voff_mv {' '.join('i_' + k for k in O1_DEVICES.values())}
.endc""", t, flags=re.S)
    v = sr.run(t, sr.run_dir("diag_vforce_op"), "op", ["voff_mv"] + [f"i_{k}" for k in O1_DEVICES.values()])
    cur = {dev: v[f"i_{k}"] for dev, k in O1_DEVICES.items()}
    idle = sum(cur[d] for d in ("XMBO1", "XMBO2", "XMBC3", "XMBC4"))
    print(f"{c['point']}: VCP - VMID = {v['voff_mv']:.2f} mV; current out of o1 into each device (nA, < 0: into o1): "
          + ", ".join(f"{d[2:]} {i:.1f}" for d, i in cur.items())
          + f"; idle follower devices net {idle:.1f} nA")


def cp_offset_op():
    """The cp_offset deck at d = 0 as an operating point, at VCP from argv (0.35 V if none), with OP_AID after `aid`."""
    import cp_offset
    c = sr.corner()
    vcp = float(sys.argv[2]) if len(sys.argv) > 2 else 0.35
    aid = "aid" in sys.argv[3:]
    t = cp_offset.offset_deck(vcp, 0.0, c["vdd"], False, "filter")
    t = re.sub(r"^\.tran .*$", "", t, flags=re.M)
    t = re.sub(r"\.control.*?\.endc", """.control
op
let vn = v(xb.vn)
let vp = v(xb.vp)
let iref_pin = v(iref)
let vmid_v = v(vmid)
let ivs_ua = i(vs) * 1e6
print vn vp iref_pin vmid_v ivs_ua
.endc""", t, flags=re.S)
    v = sr.run(sr.deck(t, "cp offset deck, operating point", cp_offset.CELLS, op_aid=aid),
               sr.run_dir(f"diag_cp_offset_op_{vcp:.3f}{'_aid' if aid else ''}"), "op", ["vn", "vp"])
    print(f"{c['point']}: VCP held at {vcp} V behind the filter, {'with' if aid else 'without'} OP_AID: bias vn = "
          f"{v['vn']:.4f} V, vp = {v['vp']:.4f} V, IREF_CP pin {v['iref_pin']:.4f} V, VMID {v['vmid_v']:.4f} V, "
          f"current into the holding source {v['ivs_ua']:.2f} uA")


if __name__ == "__main__":
    try:
        {"pfd_rc": pfd_rc, "vforce_op": vforce_op, "cp_offset_op": cp_offset_op}[sys.argv[1]]()
    except (sr.SimError, KeyError, IndexError) as e:
        print(f"cross_diag FAILED: {e!r}", file=sys.stderr)
        sys.exit(1)
