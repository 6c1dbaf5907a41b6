"""Where things are: the project tree, its build folder and the process kit."""
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("QS_BUILD", ROOT / "build"))
CDL = ROOT / "cdl"
LEF = ROOT / "lef"
LIB = ROOT / "lib"
VERILOG = ROOT / "verilog"
REPORTS = ROOT / "reports"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
DRC_SCRIPT = KLAYOUT_TECH / "drc" / "run_drc.py"
LVS_SCRIPT = KLAYOUT_TECH / "lvs" / "run_lvs.py"
RULE_JSON = KLAYOUT_TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
LAYER_PROPS = KLAYOUT_TECH / "sg13g2.lyp"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
STDCELL_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
PYTHON_EXE = os.environ.get("PYTHON_EXE", shutil.which("python3") or "python3")


def tool(name):
    return shutil.which(name)


def has_kit():
    """True when the kit and the tools that sign off against it are installed."""
    return (DRC_SCRIPT.is_file() and LVS_SCRIPT.is_file() and SPICEINIT.is_file()
            and all(tool(t) for t in ("ngspice", "magic", "iverilog", "vvp", "sta")))


def build(*parts):
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p
