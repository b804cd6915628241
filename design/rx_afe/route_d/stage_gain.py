import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, ngspice
from design.rx_afe import afe_runs

FREQUENCIES = (1e8, 1e9, 2e9, 3e9, 5e9, 8e9)


# MEASUREMENTS

def gain_at(freq, response, at):
    """Magnitude of a complex response at each frequency in `at`, interpolated on a log scale."""
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 2 or freq.shape != response.shape or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive, rise and match the response")
    if not np.all(np.isfinite(response)):
        raise ValueError("non-finite response")
    at = np.atleast_1d(np.asarray(at, float))
    if np.any(at < freq[0]) or np.any(at > freq[-1]):
        raise ValueError("a frequency lies outside the sweep")
    return np.interp(np.log(at), np.log(freq), abs(response))


# RUNS

def run(corner, cell, pairs, folder):
    """Response of each (numerator, denominator) pair of node expressions over the ac sweep."""
    afe_runs.CELL = cell
    deck = afe_runs.ac_deck(corners.header(corner), afe_runs.netlist(), 0)
    head = deck.split("let h =", 1)[0]
    lets = [f"let ratio{index} = ({top}) / ({bottom})" for index, (top, bottom) in enumerate(pairs)]
    columns = " ".join(f"real(ratio{index}) imag(ratio{index})" for index in range(len(pairs)))
    ngspice.run(head + "\n".join(lets) + f"\nwrdata gains.txt {columns}\n.endc\n.end\n", folder, "gains")
    data = np.loadtxt(Path(folder) / "gains.txt")
    if data.ndim != 2 or data.shape[1] != 4 * len(pairs):
        raise ValueError("gains.txt does not hold the asked ratios")
    return data[:, 0], [data[:, 4 * index + 1] + 1j * data[:, 4 * index + 3] for index in range(len(pairs))]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True, help="rx_afe variant netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("pairs", nargs="+", help="numerator:denominator node expressions, e.g. "
                        "'v(xafe.p1n)-v(xafe.p1m):v(xafe.ca)-v(xafe.cb)'")
    args = parser.parse_args(argv)
    pairs = [tuple(pair.split(":")) for pair in args.pairs]
    if any(len(pair) != 2 for pair in pairs):
        parser.error("each pair needs one colon")
    freq, responses = run(args.corner, args.cell, pairs, args.out)
    for (top, bottom), response in zip(pairs, responses):
        gains = gain_at(freq, response, FREQUENCIES)
        print(f"({top}) / ({bottom}): " + " ".join(f"{at / 1e9:g} GHz {gain:.2f}" for at, gain in zip(FREQUENCIES, gains)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
