import argparse
import re
import sys
from pathlib import Path

from design.rx_afe.route_j.gen import CHAIN, DECISION, rppd, stages


def inv(name, out, inp, p, n, body="nw", l="0.13u"):
    return [f"XM{name}p {out} {inp} vdd {body} sg13_lv_pmos w={p}u l={l} ng=1",
            f"XM{name}n {out} {inp} vss vss sg13_lv_nmos w={n}u l={l} ng=1"]


def back(o):
    """Restoring pair, edge pulse, acceptance with the rppd timer, latch (route D's)."""
    decision = DECISION.read_text()
    latch = decision[decision.index("* GATED SET AND RESET"):]
    latch = re.sub(r"\bbr\b", "blkpb", latch)
    latch = re.sub(r"\bbs\b", "blknb", latch)
    lines = ["* RESTORING STAGES AND EDGE PULSES"]
    for s, src, (x1, x2, x3, x4, x5, pb, det) in (("p", "po", ("q1", "q2", "q3", "q4", "q5", "pb", "detp")),
                                                 ("n", "no", ("m1", "m2", "m3", "m4", "m5", "nb", "detn"))):
        if o["a_src"]:
            # nmos on the converter output into a pmos source from the replica's diode
            lines += [f"XM{s}1p {x1} {s}h vdd nw sg13_lv_pmos w={o['a_src']}u l=0.13u ng=1",
                      f"XM{s}1n {x1} {src} vss vss sg13_lv_nmos w={o['a'][1]}u l=0.13u ng=1"]
        else:
            lines += inv(f"{s}1", x1, src, *o["a"], body=o["abody"])
        lines += inv(f"{s}2", x2, x1, *o["b"])
        lines += inv(f"{s}3", x3, x2, *o["d"][0:2], l=o["dl"])
        lines += inv(f"{s}4", x4, x3, *o["d"][2:4], l=o["dl"])
        lines += inv(f"{s}5", x5, x4, *o["d"][4:6], l=o["dl"])
        lines += [f"XM{s}6a {pb} {x2} {s}6x vss sg13_lv_nmos w={o['pw']:g}u l=0.13u ng=1",
                  f"XM{s}6b {s}6x {x5} vss vss sg13_lv_nmos w={o['pw']:g}u l=0.13u ng=1",
                  f"XM{s}6c {pb} {x2} vdd nw sg13_lv_pmos w=1u l=0.13u ng=1",
                  f"XM{s}6d {pb} {x5} vdd nw sg13_lv_pmos w=1u l=0.13u ng=1"]
        lines += inv(f"{s}7", det, pb, 2, 1)
    lines += ["", "* BLANKING"]
    r = rppd(o["rt"])
    for s, det, gate, x, t, out in (("p", "detp", "blkpb", "xp", "tp", "blknb"), ("n", "detn", "blknb", "xn", "tn", "blkpb")):
        lines += [f"XMd{s}a {x} {det} {x}s vss sg13_lv_nmos w=4u l=0.13u ng=1",
                  f"XMd{s}b {x}s {gate} vss vss sg13_lv_nmos w=4u l=0.13u ng=1",
                  f"XR{s}t vdd {x} vss rppd w=0.5u l={r}",
                  f"XC{s}t {x} vss cap_cmim w={o['ct']}u l={o['ct']}u"]
        lines += inv(f"{s}t", t, x, 2, 0.3, body="vdd")
        lines += inv(f"{s}o", out, t, 2, 1, body="vdd")
    if o["setsrc"]:
        # with hysteresis off the set takes the level q2, as the reset takes q3, so a DC input
        # sets the latch without passing an edge through the pulse cut
        latch = re.sub(r"^(XMs[13] setb) detp ", r"\1 se ", latch, flags=re.M)
        lines += ["", "* SET SOURCE",
                  "XMxsn detp hyst_en se vss sg13_lv_nmos w=2u l=0.13u ng=1",
                  "XMxsp detp hb se vdd sg13_lv_pmos w=2u l=0.13u ng=1",
                  "XMxqn q2 hb se vss sg13_lv_nmos w=2u l=0.13u ng=1",
                  "XMxqp q2 hyst_en se vdd sg13_lv_pmos w=2u l=0.13u ng=1"]
    if o["setdc"]:
        # hysteresis off only: q2 pulls the set down beside the nand, and a small nmos diode on each
        # converter output limits the DC gain so a DC sweep can follow the trip
        lines += ["", "* DC SET AND GAIN LIMIT, HYSTERESIS OFF",
                  "XMxs1 setb q2 sx1 vss sg13_lv_nmos w=2u l=0.13u ng=1",
                  "XMxs2 sx1 hb vss vss sg13_lv_nmos w=2u l=0.13u ng=1"]
        for s, node in (("p", "po"), ("n", "no")):
            lines += [f"XM{s}Ld {node} {node} {s}Lx vss sg13_lv_nmos w={o['setdc']:g}u l=0.13u ng=1",
                      f"XM{s}Ls {s}Lx hb vss vss sg13_lv_nmos w=1u l=0.13u ng=1"]
    lines += ["", "* RESET SOURCE",
              "XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1",
              "XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1",
              "XMxnn detn hyst_en re vss sg13_lv_nmos w=2u l=0.13u ng=1",
              "XMxnp detn hb re vdd sg13_lv_pmos w=2u l=0.13u ng=1",
              "XMxpn q3 hb re vss sg13_lv_nmos w=2u l=0.13u ng=1",
              "XMxpp q3 hyst_en re vdd sg13_lv_pmos w=2u l=0.13u ng=1", ""]
    return "\n".join(lines) + "\n" + latch


def build(spec, o):
    chain = CHAIN.read_text()
    head = chain[:chain.index("* DETECTOR BIAS")]
    lines = ["* DETECTOR BIAS", f"XRdb vdd db vss rppd w=0.5u l={rppd(o['db'])}",
             "XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1", "", "* PULSE DETECTORS"]
    for sign, inputs, (o_node, t) in (("p", ("ca", "cb"), ("po", "pt")), ("n", ("cc", "cd"), ("no", "nt"))):
        body_lines, high, low = stages(sign, inputs, spec, o["tail"], o["width"])
        lines += body_lines
        if o["conv"] == "replica":
            # a 1/ratio copy of the converter, gates on both inputs, so its tail sits at the same
            # Vds as the converter's and the source is 1/ratio of the tail's real current
            r = o["ratio"]
            lines += [f"XM{sign}ha {sign}h {high} {sign}rt vss sg13_lv_nmos w={o['cw'] / r:.2f}u l=0.13u ng=1",
                      f"XM{sign}hb {sign}h {low} {sign}rt vss sg13_lv_nmos w={o['cw'] / r:.2f}u l=0.13u ng=1",
                      f"XM{sign}hr {sign}rt db vss vss sg13_lv_nmos w={o['conv_tail'] / r:.2f}u l=0.26u ng=2",
                      f"XM{sign}hl {sign}h {sign}h vdd nw sg13_lv_pmos w={o['src']}u l=0.13u ng=2"]
        if o["conv"] == "open":
            # no tail: the output device and a replica of both input devices, all sources on
            # vss, so the source is the mean of the two sides' currents and trips at balance
            r, cl = o["ratio"], o["cl"]
            lines += [f"XM{sign}ha {sign}h {high} vss vss sg13_lv_nmos w={o['cw'] / r:.2f}u l={cl}u ng=1",
                      f"XM{sign}hb {sign}h {low} vss vss sg13_lv_nmos w={o['cw'] / r:.2f}u l={cl}u ng=1",
                      f"XM{sign}hl {sign}h {sign}h vdd nw sg13_lv_pmos w={o['src']}u l=0.13u ng=2",
                      f"XM{sign}b {o_node} {low} vss vss sg13_lv_nmos w={o['cw']}u l={cl}u ng=1",
                      f"XM{sign}m {o_node} {sign}h vdd nw sg13_lv_pmos w={o['src'] * o['mult']}u l=0.13u ng=2"]
            continue
        if o["conv"] == "ota":
            # pair into two pmos diodes; one is mirrored to the output, the other turned by an
            # nmos mirror and sunk from it, so the output trips where the two drain currents are
            # equal (the fourth stage's balance) and swings to the rails
            m, d, l, dn = o["om"], o["od"], o["ol"], o["on"]
            lines += [f"XM{sign}a {sign}da {high} {t} vss sg13_lv_nmos w={o['cw']}u l=0.13u ng=2",
                      f"XM{sign}b {sign}db {low} {t} vss sg13_lv_nmos w={o['cw']}u l=0.13u ng=2",
                      f"XM{sign}t {t} db vss vss sg13_lv_nmos w={o['conv_tail']}u l=0.26u ng=4",
                      f"XM{sign}da {sign}da {sign}da vdd nw sg13_lv_pmos w={d}u l={l}u ng=2",
                      f"XM{sign}db {sign}db {sign}db vdd nw sg13_lv_pmos w={d}u l={l}u ng=2",
                      f"XM{sign}m {o_node} {sign}da vdd nw sg13_lv_pmos w={d * m:g}u l={l}u ng=2",
                      f"XM{sign}e {sign}e {sign}db vdd nw sg13_lv_pmos w={d}u l={l}u ng=2",
                      f"XM{sign}f {sign}e {sign}e vss vss sg13_lv_nmos w={dn}u l={l}u ng=2",
                      f"XM{sign}g {o_node} {sign}e vss vss sg13_lv_nmos w={dn * m * o['gs']:g}u l={l}u ng=2"]
            if o["xc"]:
                # small cross-coupled pmos across the diodes: more gain near balance, no latch
                lines += [f"XM{sign}xa {sign}da {sign}db vdd nw sg13_lv_pmos w={o['xc']}u l={l}u ng=1",
                          f"XM{sign}xb {sign}db {sign}da vdd nw sg13_lv_pmos w={o['xc']}u l={l}u ng=1"]
            if o["dload"]:
                # weak diode-connected inverter: holds the output at its own trip at balance, so
                # the DC gain is finite and the trip stays at the balance
                dl = inv(f"{sign}L", o_node, o_node, *o["dload"], l=f"{o['dll']}u")
                lines += dl if o["dload"][0] else dl[1:]
            continue
        if o["conv"] == "res":
            lines += [f"XM{sign}a vdd {high} {t} vss sg13_lv_nmos w={o['cw']}u l=0.13u ng=2",
                      f"XM{sign}b {o_node} {low} {t} vss sg13_lv_nmos w={o['cw']}u l=0.13u ng=2",
                      f"XM{sign}t {t} db vss vss sg13_lv_nmos w={o['conv_tail']}u l=0.26u ng=4",
                      f"XR{sign}l vdd {o_node} vss rppd w=0.5u l={rppd(o['rl'])}"]
            continue
        if o["conv"] == "mirror":
            lines.append(f"XM{sign}d {sign}d {sign}d vdd nw sg13_lv_pmos w={o['src']}u l=0.13u ng=2")
        gate = {"mirror": sign + "d", "replica": sign + "h"}.get(o["conv"], "hl")
        lines += [f"XM{sign}a {sign + 'd' if o['conv'] == 'mirror' else 'vdd'} {high} {t} vss sg13_lv_nmos w={o['cw']}u l=0.13u ng=2",
                  f"XM{sign}b {o_node} {low} {t} vss sg13_lv_nmos w={o['cw']}u l=0.13u ng=2",
                  f"XM{sign}t {t} db vss vss sg13_lv_nmos w={o['conv_tail']}u l=0.26u ng=4",
                  f"XM{sign}m {o_node} {gate} vdd nw sg13_lv_pmos w={o['src'] * o['mult']}u l=0.13u ng=2"]
        if o["rp"]:
            # a fixed pull-up beside the tracked source, a larger share of the tail where it is small
            lines.append(f"XR{sign}p vdd {o_node} vss rppd w=0.5u l={rppd(o['rp'])}")
        if o["dload"]:
            # diode-connected copy of the first inverter: the output rests at that inverter's
            # trip when source and pair current are equal
            lines += inv(f"{sign}L", o_node, o_node, *o["dload"])
    if o["conv"] not in ("replica", "open", "res", "ota"):
        lines += [f"XMhl hl hl vdd nw sg13_lv_pmos w={o['src']}u l=0.13u ng=2",
                  f"XMhr hl db vss vss sg13_lv_nmos w={o['conv_tail'] / o['ratio']:.2f}u l=0.26u ng=2"]
    lines += [""]
    return head + "\n".join(lines) + "\n" + back(o)


def pair(text):
    return tuple(float(x) for x in text.split(":"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="3000:5:5000,3000:5:5000,3000:5:5000,3000:5:5000")
    parser.add_argument("--tail", type=float, default=6)
    parser.add_argument("--tails", default=None, help="stage tail widths um, one a stage, comma separated")
    parser.add_argument("--width", type=float, default=2)
    parser.add_argument("--conv-tail", type=float, default=16)
    parser.add_argument("--cw", type=float, default=2, help="converter pair width um")
    parser.add_argument("--src", type=float, default=4, help="converter pmos source and its diode um")
    parser.add_argument("--conv", default="cs", help="cs: pmos source from db; mirror: pmos mirror of the other side; "
                        "replica: source from a 1/ratio replica of the converter; open: no tail, replica on vss; "
                        "res: rppd load --rl")
    parser.add_argument("--ratio", type=float, default=2.5)
    parser.add_argument("--rl", type=float, default=10e3, help="res converter load ohm")
    parser.add_argument("--dload", type=pair, default=None, help="diode-connected inverter on the converter output p:n um")
    parser.add_argument("--rp", type=float, default=0, help="rppd pull-up on the converter output, ohm")
    parser.add_argument("--cl", type=float, default=0.13, help="open converter length um")
    parser.add_argument("--mult", type=float, default=1, help="output source over its diode")
    parser.add_argument("--db", type=float, default=24e3)
    parser.add_argument("--a", type=pair, default=(0.5, 2), help="first restoring inverter p:n um")
    parser.add_argument("--a-src", type=float, default=0, help="first inverter's pmos as a source from the replica diode, um")
    parser.add_argument("--abody", default="nw", help="first inverter's pmos body: nw or vdd")
    parser.add_argument("--b", type=pair, default=(2, 1), help="second restoring inverter p:n um")
    parser.add_argument("--d", type=pair, default=(2, 0.3, 0.3, 1, 2, 0.3), help="pulse delay inverters p:n:p:n:p:n um, slow on the rise of q2")
    parser.add_argument("--dl", default="0.13u", help="pulse delay inverters length")
    parser.add_argument("--rt", type=float, default=4400, help="blanking timer rppd ohm")
    parser.add_argument("--ct", type=float, default=3, help="blanking timer cap_cmim side um")
    parser.add_argument("--dll", type=float, default=0.13, help="ota diode-connected load length um")
    parser.add_argument("--setdc", type=float, default=0, help="hysteresis-off set from q2 and switched nmos diode of this width on po, no")
    parser.add_argument("--setsrc", action="store_true", help="set source: detp, or q2 with hysteresis off")
    parser.add_argument("--gs", type=float, default=1, help="ota output sink over its nominal width (a mirror error)")
    parser.add_argument("--pw", type=float, default=1, help="edge nand nmos width um")
    parser.add_argument("--om", type=float, default=2, help="ota output mirror over its diode")
    parser.add_argument("--od", type=float, default=2, help="ota pmos diode width um")
    parser.add_argument("--on", type=float, default=1, help="ota nmos diode width um")
    parser.add_argument("--ol", type=float, default=0.13, help="ota mirror length um")
    parser.add_argument("--xc", type=float, default=0, help="ota cross-coupled pmos width um")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    spec = [pair(item) for item in args.spec.split(",")]
    o = {k: getattr(args, k) for k in ("tail", "width", "cw", "src", "conv", "conv_tail", "ratio", "mult", "abody", "rp", "dload", "rl", "cl", "a_src", "db", "a", "b", "d", "dl", "rt", "ct", "om", "od", "on", "ol", "xc", "pw", "gs", "setsrc", "dll", "setdc")}
    if args.tails:
        o["tail"] = [float(x) for x in args.tails.split(",")]
    Path(args.out).write_text(build(spec, o))
    return 0


if __name__ == "__main__":
    sys.exit(main())
