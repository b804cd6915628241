import re

import pytest

from akesil import corners
from design.rx_afe.trim_centre import centre

CELL = (corners.ROOT / "cells/rx_afe.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split(";")[0].split()[1:] for line in text.splitlines() if re.match(r"^X", line)}


def test_mirror_variant_restores_the_switched_mirror():
    present, variant = devices(CELL), devices(centre.mirror_variant(CELL, 1.55))
    assert len(present) - len(variant) == 19 - 4
    assert variant["XMpe"] == ["po", "pd", "pe", "vdd", "sg13_lv_pmos", "w=1.55u", "l=0.13u", "ng=1"]
    assert variant["XMns"] == ["ne", "hyst_en", "vdd", "vdd", "sg13_lv_pmos", "w=2u", "l=0.13u", "ng=1"]
    assert variant["XMp2n"][:4] == ["detp", "p1", "vss", "vss"]
    assert variant["XMxpn"][:2] == ["p1", "hb"] and variant["XMxpp"][:2] == ["p1", "hyst_en"]
    assert "XMhbp" in variant and "XMhbn" in variant
    comparator = {name for name in present if name not in variant}
    assert comparator == {"XMgp", "XMgn", "XMhp", "XMhn", "XMbi", "XMbs", "XMbd", "XMbu", "XMct", "XMca", "XMcb",
                          "XMcd", "XMcm", "XMcz", "XMc1n", "XMc1p", "XMc1h", "XMp2c", "XMp2e", "XMxcn", "XMxcp"}


def test_mirror_variant_keeps_the_device_order():
    order = [name for name in devices(centre.mirror_variant(CELL))]
    assert order.index("XMpe") == order.index("XMpm") + 1 and order.index("XMns") == order.index("XMnm") + 2
    assert order.index("XMxpn") > order.index("XMxnp")


def test_mirror_variant_of_another_cell_raises():
    with pytest.raises(ValueError, match="XMxcn"):
        centre.mirror_variant(CELL.replace("XMxcn ", "XMxqn "))
