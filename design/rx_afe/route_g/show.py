import sys
from pathlib import Path

import numpy as np

# python3 -m design.rx_afe.route_g.show FOLDER T0 T1 STEP NAME...
# Prints the named vectors of a bench run on a time grid; dpos and dneg are ca - cb and cc - cd.
folder, t0, t1, step = sys.argv[1], *map(float, sys.argv[2:5])
names = sys.argv[5:]
data = np.loadtxt(Path(folder) / "waves.txt")
deck = next(p for p in (Path(folder) / "window.sp", Path(folder) / "ramp.sp") if p.exists())
written = [line for line in deck.read_text().splitlines() if line.startswith("wrdata")][0].split()[2:]
time = data[:, 0]
columns = {name: data[:, 2 * index + 1] for index, name in enumerate(written)}
columns["dpos"] = columns["v(t0)"] - columns["v(t1)"]
columns["dneg"] = columns["v(t2)"] - columns["v(t3)"]
print("t_ps " + " ".join(name.replace("v(xdec.", "").replace(")", "") for name in names))
for t in np.arange(t0, t1, step):
    print(f"{t * 1e12:7.0f} " + " ".join(f"{np.interp(t, time, columns[name]):7.4f}" for name in names))
