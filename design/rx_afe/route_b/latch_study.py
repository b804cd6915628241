import sys
from pathlib import Path
import numpy as np
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from akesil import corners, ngspice

ROOT = Path(__file__).resolve().parents[3]


def run(corner, pw, dw, xw, cm, rest, over, width, iw="1u", name="latch"):
    deck = f"""latch study
{corners.header(corner)}
Vdd vdd 0 {{vdd}}
Vcm cm 0 {cm}
Ed ca cm dif 0 0.5
Ee cb cm dif 0 -0.5
Vdif dif 0 PWL(0 {rest} 1n {rest} {1e-9+10e-12} {over} {1e-9+10e-12+width} {over} {1e-9+20e-12+width} {rest} 3n {rest} 23n {-rest} 43n {rest})
XPa oap cb vdd vdd sg13_lv_pmos w={pw} l=0.13u ng=1
XPb obp ca vdd vdd sg13_lv_pmos w={pw} l=0.13u ng=1
XNda oap oap 0 0 sg13_lv_nmos w={dw} l=0.13u ng=1
XNdb obp obp 0 0 sg13_lv_nmos w={dw} l=0.13u ng=1
XNxa oap obp 0 0 sg13_lv_nmos w={xw} l=0.13u ng=1
XNxb obp oap 0 0 sg13_lv_nmos w={xw} l=0.13u ng=1
XIp f oap vdd vdd sg13_lv_pmos w={iw} l=0.13u ng=1
XIn f oap 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.tran 1p 43n 0 5p
.control
run
wrdata out.txt v(dif) v(oap) v(obp) v(f)
.endc
.end
"""
    folder = ROOT / "build/sim/design/latch" / name
    ngspice.run(deck, folder, "latch")
    r = np.loadtxt(folder / "out.txt")
    t, dif, oap, obp, f = r[:, 0], r[:, 1], r[:, 3], r[:, 5], r[:, 7]
    vdd = corners.find(corner)["vdd"]
    rest_i = np.searchsorted(t, 0.9e-9)
    flipped = (f[(t > 1e-9) & (t < 2.5e-9)] < vdd / 2).any()
    # ramp from rest up to -rest then back: trip points
    ramp = (t > 3e-9)
    fr = f[ramp] < vdd / 2
    dr = dif[ramp]
    ups = np.flatnonzero(np.diff(fr.astype(int)) == 1)
    downs = np.flatnonzero(np.diff(fr.astype(int)) == -1)
    up = 1e3 * dr[ups[0]] if ups.size else float("nan")
    down = 1e3 * dr[downs[0]] if downs.size else float("nan")
    return {"oap_rest": oap[rest_i], "obp_rest": obp[rest_i], "f_rest": f[rest_i], "flip": flipped, "trip_up_mv": up, "trip_down_mv": down}


if __name__ == "__main__":
    corner = sys.argv[1]
    for xw in sys.argv[2:]:
        print(xw, run(corner, "1u", "0.5u", xw, 0.27, -0.02, 0.01, 30e-12))
