"""Corner headers for design runs outside signoff, in the same form as signoff's."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "akesil.limits.toml"
KIT = "ihp-sg13g2"

def locked():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


# CROSSINGS
# Pairings of devices, supply, temperature and passives that the locked corners leave out.
# They serve design runs only and carry no sign-off row.
CROSSED = [
    {"name": "ss_cold_hv", "process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot_lv", "process": "ff", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.14, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.14, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_hot_wcs", "process": "ff", "vdd": 1.26, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
]


def crossed():
    return [dict(corner) for corner in CROSSED]


def find(name):
    for corner in locked() + crossed():
        if corner["name"] == name:
            return corner
    raise KeyError(f"unknown corner {name}")


def header(name):
    corner = find(name)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/models"
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}[corner["process"]]
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ])
