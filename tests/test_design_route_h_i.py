import numpy as np
import pytest

from design.rx_afe.route_h import chain
from design.rx_afe.route_i import stage

VDD = 1.2


# ROUTE H OPERATING POINT

def printed(values):
    return "\n".join(f"{name}[last] = {value:.6e}" for name, value in values.items())


LAST = {"-i(vafe)": 1.5e-3, "i(v.xafe.vchainmeter)": 0.6e-3, "i(v.xafe.vwellmeter)": -3e-9,
        "v(xafe.nw)": 0.62, "v(xafe.vm)": 0.58, "v(itrimp)": 0.59, "v(itrimn)": 0.59,
        "v(xafe.ca)": 0.700, "v(xafe.cb)": 0.732, "v(xafe.cc)": 0.705, "v(xafe.cd)": 0.730,
        "v(xafe.va)": 1.05}


def test_op_figures_of_a_known_point():
    figures = chain.op_figures("Doing analysis\n" + printed(LAST), VDD)
    assert figures["afe_ma"] == pytest.approx(1.5)
    assert figures["chain_ma"] == pytest.approx(0.6)
    assert figures["well_na"] == pytest.approx(-3.0)
    assert figures["rail_drop_mv"] == pytest.approx(150.0)
    assert figures["forward_v"] == pytest.approx(0.43)
    assert figures["rest_pos_mv"] == pytest.approx(-32.0)
    assert figures["rest_neg_mv"] == pytest.approx(-25.0)


def test_op_figures_without_a_rail_read_the_wells_from_vdd():
    values = {name: value for name, value in LAST.items() if name != "v(xafe.va)"}
    figures = chain.op_figures(printed(values), VDD)
    assert figures["rail_drop_mv"] == 0.0
    assert figures["forward_v"] == pytest.approx(VDD - 0.62)


def test_op_figures_fail_on_a_missing_or_garbled_vector():
    values = {name: value for name, value in LAST.items() if name != "v(xafe.cb)"}
    with pytest.raises(KeyError):
        chain.op_figures(printed(values), VDD)
    garbled = printed(LAST).replace("v(xafe.ca)[last] = 7.000000e-01", "v(xafe.ca)[last] = 7.0e-01x")
    with pytest.raises(KeyError):
        chain.op_figures(garbled, VDD)


# ROUTE I CORNER FREQUENCY

def one_pole(corner_hz, gain=2.0):
    frequency = np.logspace(7, 11, 801)
    return frequency, gain / np.abs(1 + 1j * frequency / corner_hz)


def test_corner_frequency_of_one_pole():
    frequency, gain = one_pole(6e9)
    assert stage.corner_frequency(frequency, gain) == pytest.approx(6e9, rel=0.02)
    frequency, gain = one_pole(12e9)
    assert stage.corner_frequency(frequency, gain) == pytest.approx(12e9, rel=0.02)


def test_corner_frequency_takes_the_first_fall():
    frequency, gain = one_pole(6e9)
    later = gain.copy()
    later[frequency > 3e10] = gain[0]
    assert stage.corner_frequency(frequency, later) == pytest.approx(6e9, rel=0.02)


def test_corner_frequency_fails_without_a_fall_or_on_bad_input():
    frequency = np.logspace(7, 11, 101)
    with pytest.raises(ValueError):
        stage.corner_frequency(frequency, np.full(101, 2.0))
    with pytest.raises(ValueError):
        stage.corner_frequency(frequency[::-1], one_pole(6e9)[1][::8][:101])
    gain = one_pole(6e9)[1][::8][:101].copy()
    gain[5] = np.nan
    with pytest.raises(ValueError):
        stage.corner_frequency(frequency, gain)
    with pytest.raises(ValueError):
        stage.corner_frequency(frequency, gain[:50])
