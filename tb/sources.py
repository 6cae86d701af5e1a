# ======================================================================================================================
# sources.py  RTL file list of pll_ctrl, in compile order
# ======================================================================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["pll_ctrl_pkg.sv", "regs.sv", "seq.sv", "fcount.sv", "lockdet.sv", "pll_ctrl.sv"]


def rtl_files():
    files = [ROOT / "rtl" / name for name in RTL]
    missing = [str(f) for f in files if not f.exists()]
    if missing:
        raise FileNotFoundError(f"RTL missing: {missing}")
    return files
