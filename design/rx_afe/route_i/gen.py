import argparse
from pathlib import Path

SHEET = 260.0          # rppd ohm a square at 0.5u, heads aside
HEADS = 110.0          # both heads of an rppd at 0.5u


def rppd_length(ohms, width=0.5):
    return max((ohms - HEADS) / SHEET * width, 0.5)


def detector(sign, inputs, stages, width, tail, load, conv_tail, first_width, active=None):
    """Pair chain and converter of one sign; node names start with the sign's letter."""
    s = sign
    lines = []
    high, low = inputs
    for index in range(1, stages + 1):
        w = first_width if index == 1 else width
        m, n, t = f"{s}{index}m", f"{s}{index}n", f"{s}{index}t"
        lines += [f"XM{s}{index}a {m} {high} {t} vss sg13_lv_nmos w={w}u l=0.13u ng=1 ; pair {index}",
                  f"XM{s}{index}b {n} {low} {t} vss sg13_lv_nmos w={w}u l=0.13u ng=1 ; pair {index}",
                  f"XM{s}{index}t {t} db vss vss sg13_lv_nmos w={2 * tail}u l=0.26u ng=1 ; tail",
                  f"XR{s}{index}m vdd {m} vss rppd w=0.5u l={rppd_length(load):.2f}u ; {load / 1e3:.1f} kohm",
                  f"XR{s}{index}n vdd {n} vss rppd w=0.5u l={rppd_length(load):.2f}u ; {load / 1e3:.1f} kohm"]
        if active:
            lines += [f"XM{s}{index}c {m} pg vdd vdd sg13_lv_pmos w={active}u l=0.26u ng=1 ; current-source load",
                      f"XM{s}{index}d {n} pg vdd vdd sg13_lv_pmos w={active}u l=0.26u ng=1 ; current-source load"]
        high, low = n, m
    lines += [f"XM{s}a {s}d {high} {s}t vss sg13_lv_nmos w={width}u l=0.13u ng=1 ; converter pair",
              f"XM{s}b {s}o {low} {s}t vss sg13_lv_nmos w={width}u l=0.13u ng=1 ; converter pair",
              f"XM{s}t {s}t db vss vss sg13_lv_nmos w={2 * conv_tail}u l=0.26u ng=1 ; tail",
              f"XM{s}d {s}d {s}d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror diode",
              f"XM{s}m {s}o {s}d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; mirror output"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--base", default=str(Path(__file__).with_name("rx_afe.spice")))
    parser.add_argument("--out", required=True)
    parser.add_argument("--stages", type=int, default=3)
    parser.add_argument("--width", type=float, default=1.0)
    parser.add_argument("--first-width", type=float, default=1.0)
    parser.add_argument("--tail", type=float, default=1.0, help="tail width in units of 2u/0.26u")
    parser.add_argument("--conv-tail", type=float, default=2.0)
    parser.add_argument("--load", type=float, default=6700.0)
    parser.add_argument("--extra", type=float, default=None, help="length of the high tap's extra leg, um")
    parser.add_argument("--ref", type=float, default=None, help="reference rppd, ohm")
    parser.add_argument("--active", type=float, default=None,
                        help="width of a pmos current-source load beside each rppd load, um (gate from a 2u/0.26u diode)")
    args = parser.parse_args(argv)
    text = Path(args.base).read_text()
    start, end = text.index("* PULSE DETECTORS"), text.index("* RESTORING STAGES")
    section = ["* PULSE DETECTORS"]
    if args.active:
        section += ["XMpr pg pg vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ; load bias diode",
                    "XMprn pg db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; half a reference"]
    for sign, inputs in (("p", ("ca", "cb")), ("n", ("cc", "cd"))):
        section += detector(sign, inputs, args.stages, args.width, args.tail, args.load, args.conv_tail,
                            args.first_width, args.active)
    text = text[:start] + "\n".join(section) + "\n\n" + text[end:]
    if args.extra is not None:
        text = text.replace("XR1ha cc mha vss rppd w=0.5u l=1.6u", f"XR1ha cc mha vss rppd w=0.5u l={args.extra}u")
        text = text.replace("XR1hb ca mhb vss rppd w=0.5u l=1.6u", f"XR1hb ca mhb vss rppd w=0.5u l={args.extra}u")
    if args.ref is not None:
        text = text.replace("XRdb vdd db vss rppd w=0.5u l=9.5u", f"XRdb vdd db vss rppd w=0.5u l={rppd_length(args.ref):.2f}u")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    main()
