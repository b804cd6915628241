import re
import sys

from akesil import corners, ngspice
from design.rx_afe.blanking import bench

ROOT = ngspice.ROOT


def deck(header):
    return "\n".join([
        "passive spread and trip midpoint", header,
        "Vd vdd 0 {vdd}",
        "Vr r 0 1",
        "XR r 0 0 rppd w=0.5u l=20u",
        "XP m m vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "XN m m 0 0 sg13_lv_nmos w=1u l=0.13u",
        ".op", ".control", "run", "print 1/(-i(vr))", "print v(m)/v(vdd)", ".endc", ".end"])


def main():
    """Long rppd and cap_cmim against tt, and the trip inverter's midpoint, at every corner."""
    cap = {"wcs": 1.1, "bcs": 0.9}
    rows = []
    for name in bench.ALL:
        corner = corners.find(name)
        output = ngspice.run(deck(corners.header(name)), ROOT / "build/sim/blanking/spread" / name, "spread")
        ohms = float(re.search(r"1/\(-i\(vr\)\) = ([-+0-9.eE]+)", output).group(1))
        mid = float(re.search(r"v\(m\)/v\(vdd\) = ([-+0-9.eE]+)", output).group(1))
        rows.append((name, ohms, cap.get(corner.get("cap"), 1.0), mid))
    base = rows[0][1]
    for name, ohms, cap_ratio, mid in rows:
        print(f"{name:12s} rppd {ohms / base:.3f}  cap_cmim {cap_ratio:.2f}  rc {ohms / base * cap_ratio:.3f}"
              f"  trip midpoint {mid:.3f} of vdd")
    return 0


if __name__ == "__main__":
    sys.exit(main())
