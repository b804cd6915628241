import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
CHAIN = ROOT / "design/rx_afe/route_h/rx_afe.spice"
DECISION = ROOT / "design/rx_afe/route_d/rx_afe.spice"
SHEET = 260.0          # rppd ohm a square at 0.5u, heads aside
HEADS = 110.0          # both heads of an rppd at 0.5u


def rppd(ohms):
    return f"{max((ohms - HEADS) / SHEET * 0.5, 0.5):.2f}u"


def stages(sign, inputs, spec, tail, width):
    """Pair chain of one sign: each stage rs:cap:load (ohm, cap_cmim side in um, ohm)."""
    s = sign
    high, low = inputs
    lines = []
    for index, (rs, cap, load) in enumerate(spec, 1):
        m, n = f"{s}{index}m", f"{s}{index}n"
        a, b = (f"{s}{index}s", f"{s}{index}r") if rs else (f"{s}{index}s", f"{s}{index}s")
        w = 2 if index == 1 else width
        tail_w = tail[index - 1] if isinstance(tail, (list, tuple)) else tail
        lines += [f"XM{s}{index}a {m} {high} {a} vss sg13_lv_nmos w={w}u l=0.13u ng=2",
                  f"XM{s}{index}b {n} {low} {b} vss sg13_lv_nmos w={w}u l=0.13u ng=2",
                  f"XM{s}{index}t {a} db vss vss sg13_lv_nmos w={tail_w}u l=0.26u ng=3",
                  f"XM{s}{index}u {b} db vss vss sg13_lv_nmos w={tail_w}u l=0.26u ng=3",
                  f"XR{s}{index}m vdd {m} vss rppd w=0.5u l={rppd(load)}",
                  f"XR{s}{index}n vdd {n} vss rppd w=0.5u l={rppd(load)}"]
        if rs:
            lines.append(f"XR{s}{index}s {a} {b} vss rppd w=0.5u l={rppd(rs)}")
        if cap:
            lines.append(f"XC{s}{index}s {a} {b} cap_cmim w={cap}u l={cap}u")
        high, low = n, m
    return lines, high, low


def build(spec, tail=6, width=2, conv_load=10e3, body="vdd", blank="d", conv_tail=8, db=24e3, vtcap=0, restore=None, conv="mirror", ratio=2):
    chain, decision = CHAIN.read_text(), DECISION.read_text()
    head = chain[:chain.index("* DETECTOR BIAS")]
    tail_text = decision[decision.index("* TRIP REPLICAS"):]
    lines = ["* DETECTOR BIAS", f"XRdb vdd db vss rppd w=0.5u l={rppd(db)}",
             "XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1", "", "* PULSE DETECTORS"]
    for sign, inputs, converter in (("p", ("ca", "cb"), ("pd", "po", "pt")), ("n", ("cc", "cd"), ("nd", "no", "nt"))):
        body_lines, high, low = stages(sign, inputs, spec, tail, width)
        d, o, t = converter
        lines += body_lines
        if conv == "mirror":
            lines += [f"XM{sign}a {d} {high} {t} vss sg13_lv_nmos w=2u l=0.13u ng=2",
                      f"XM{sign}b {o} {low} {t} vss sg13_lv_nmos w=2u l=0.13u ng=2",
                      f"XM{sign}t {t} db vss vss sg13_lv_nmos w={conv_tail}u l=0.26u ng=4",
                      f"XM{sign}d {d} {d} vdd {body} sg13_lv_pmos w=4u l=0.13u ng=2",
                      f"XM{sign}m {o} {d} vdd {body} sg13_lv_pmos w=4u l=0.13u ng=2"]
        else:
            lines += [f"XM{sign}a vdd {high} {t} vss sg13_lv_nmos w=2u l=0.13u ng=2",
                      f"XM{sign}b {o} {low} {t} vss sg13_lv_nmos w=2u l=0.13u ng=2",
                      f"XM{sign}t {t} db vss vss sg13_lv_nmos w={conv_tail}u l=0.26u ng=4",
                      f"XM{sign}m {o} hl vdd {body} sg13_lv_pmos w=4u l=0.13u ng=2"]
    if conv != "mirror":
        lines += [f"XMhl hl hl vdd {body} sg13_lv_pmos w=4u l=0.13u ng=2",
                  f"XMhr hl db vss vss sg13_lv_nmos w={conv_tail / ratio:.2f}u l=0.26u ng=2"]
    tail_text = re.sub(r"(XRl[pn] \S+ \S+ vss rppd w=0.5u l=)\S+", lambda m: m.group(1) + rppd(conv_load), tail_text)
    if restore:
        names = {2: (["p1", "detp"], ["n1", "detn"]), 4: (["q1", "q2", "p1", "detp"], ["m1", "m2", "n1", "detn"])}[len(restore)]
        lines_r = ["* RESTORING STAGES"]
        for side, src in ((0, "po"), (1, "no")):
            prev = src
            for k, (pw, nw_) in enumerate(restore):
                node = names[side][k]
                lines_r += [f"XMi{side}{k}p {node} {prev} vdd {body} sg13_lv_pmos w={pw}u l=0.13u ng=1",
                            f"XMi{side}{k}n {node} {prev} vss vss sg13_lv_nmos w={nw_}u l=0.13u ng=1"]
                prev = node
        start = tail_text.index("* RESTORING STAGES")
        end = tail_text.index("* BLANKING")
        tail_text = tail_text[:start] + "\n".join(lines_r) + "\n\n" + tail_text[end:]
        pw, nw_ = restore[0]
        tail_text = re.sub(r"^(XM[vw]p \S+ \S+ vdd vdd sg13_lv_pmos) w=\S+ l=0.13u ng=2", rf"\1 w={pw}u l=0.13u ng=1", tail_text, flags=re.M)
        tail_text = re.sub(r"^(XM[vw]n \S+ \S+ vss vss sg13_lv_nmos) w=\S+ l=0.13u ng=2", rf"\1 w={nw_}u l=0.13u ng=1", tail_text, flags=re.M)
    if conv != "mirror":
        tail_text = re.sub(r"^XM[vw][pn] .*\n", "", tail_text, flags=re.M)
        tail_text = re.sub(r"^XRl[pn] .*\n", "", tail_text, flags=re.M)
        vtcap = 0
    if vtcap:
        tail_text = tail_text.replace("* RESTORING STAGES", f"XCvt vt vss cap_cmim w={vtcap}u l={vtcap}u\nXCwt wt vss cap_cmim w={vtcap}u l={vtcap}u\n\n* RESTORING STAGES")
    if body != "vdd":
        # restoring inverters and trip copies on the well bias
        tail_text = re.sub(r"^(XM(?:[vw]p|t[12]p|r[12]p|u[12]p|q[12]p) \S+ \S+ vdd) vdd", rf"\1 {body}", tail_text, flags=re.M)
    if blank == "timer":
        start = tail_text.index("* BLANKING")
        end = tail_text.index("* RESET SOURCE")
        timer = """* BLANKING
XMdp xp detp xps vss sg13_lv_nmos w=8u l=0.13u ng=1
XMdq xps blkpb vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XRp vdd xp vss rppd w=0.5u l=8.2u
XCp xp vss cap_cmim w=3u l=3u
XKp vss xp vss vss sg13_lv_nmos w=4u l=1u ng=1
XMtpp tp xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtpn tp xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMopp blknb tp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMopn blknb tp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdn xn detn xns vss sg13_lv_nmos w=8u l=0.13u ng=1
XMdo xns blknb vss vss sg13_lv_nmos w=8u l=0.13u ng=1
XRn vdd xn vss rppd w=0.5u l=8.2u
XCn xn vss cap_cmim w=3u l=3u
XKn vss xn vss vss sg13_lv_nmos w=4u l=1u ng=1
XMtnp tn xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtnn tn xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMonp blkpb tn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMonn blkpb tn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

"""
        tail_text = tail_text[:start] + timer + tail_text[end:]
        tail_text = re.sub(r"\bbr\b", "blkpb", tail_text)
        tail_text = re.sub(r"\bbs\b", "blknb", tail_text)
    return head + "\n".join(lines) + "\n\n" + tail_text


def parse(text):
    return [tuple(float(x) for x in item.split(":")) for item in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", required=True, help="rs:cap:load per stage, comma separated")
    parser.add_argument("--tail", type=float, default=6)
    parser.add_argument("--width", type=float, default=2)
    parser.add_argument("--conv-load", type=float, default=10e3)
    parser.add_argument("--conv-tail", type=float, default=8)
    parser.add_argument("--db", type=float, default=24e3)
    parser.add_argument("--body", default="vdd")
    parser.add_argument("--blank", default="d")
    parser.add_argument("--restore", default=None, help="pmos:nmos width of the first inverter")
    parser.add_argument("--conv", default="mirror")
    parser.add_argument("--ratio", type=float, default=2)
    parser.add_argument("--vtcap", type=float, default=0)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    spec = [(rs, cap if cap else 0, load) for rs, cap, load in parse(args.spec)]
    Path(args.out).write_text(build(spec, args.tail, args.width, args.conv_load, args.body, args.blank, args.conv_tail, args.db, args.vtcap, [tuple(float(x) for x in item.split(':')) for item in args.restore.split(',')] if args.restore else None, args.conv, args.ratio))
    return 0


if __name__ == "__main__":
    sys.exit(main())
