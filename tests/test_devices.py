import numpy as np
import pytest

from measure import devices
from measure.devices import ListingError

# lines in the form ngspice 45 prints them for 'listing e'
LISTING = """
   922 : q.xdut.xosc.xqcore1.qnpn13g2 xdut.colp xdut.basep xdut.xosc.ep xdut.xosc.xqcore1.s1 xdut.xosc.xqcore1.t xdut.xosc.xqcore1:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
   924 : r.xdut.xosc.xqcore1.rsub xdut.xosc.xqcore1.s1 0 r=   4.000000000000000e+02
   930 : q.xdut.xbias.xqref.qnpn13g2 xdut.xbias.refc vtail xdut.xbias.refe xdut.xbias.xqref.s1 xdut.xbias.xqref.t xdut.xbias.xqref:npn13g2_nx_vbic dtemp=    0.000000000000000e+00     m=1
   244 : n.xdut.xbias.xinv_n.nsg13_lv_nmos xdut.xbias.enb en 0 0 xdut.xbias.xinv_n:sg13g2_lv_nmos_psp w=    1.000000000000000e-06     l=    1.300000000000000e-07
   245 : n.xdut.xbias.xinv_p.nsg13_lv_pmos xdut.xbias.enb en vlogic vlogic xdut.xbias.xinv_p:sg13g2_lv_pmos_psp w=    2.000000000000000e-06     l=    1.300000000000000e-07
"""


def test_listing_gives_terminals():
    npn, mos = devices.parse_listing(LISTING)
    assert npn["xdut.xosc.xqcore1"] == ("xdut.colp", "xdut.basep", "xdut.xosc.ep")
    assert npn["xdut.xbias.xqref"] == ("xdut.xbias.refc", "vtail", "xdut.xbias.refe")
    assert mos["xdut.xbias.xinv_n"] == ("xdut.xbias.enb", "en", "0", "0")
    assert mos["xdut.xbias.xinv_p"] == ("xdut.xbias.enb", "en", "vlogic", "vlogic")
    assert "0" not in devices.nets(npn, mos)


def test_peak_lines_take_collector_less_emitter():
    npn = {"xdut.xq": ("c", "b", "0")}
    mos = {"xdut.xm": ("d", "g", "s", "0")}
    lines = devices.peak_lines(npn, mos)
    assert "let stress = vecmax((v(c)-0))" in lines
    assert "let stress = vecmax(abs(v(g)-v(s)))" in lines
    assert "let stress = vecmax(abs(v(g)-v(d)))" in lines
    assert "let stress = vecmax(abs(v(d)-v(s)))" in lines
    assert not any("v(g)" in line for line in devices.peak_lines(npn, None))


def test_least_vce_lines_mask_outside_the_window():
    npn = {"xdut.xt1": ("e1", "vtail", "t1"), "xdut.xq": ("c", "b", "0")}
    lines = devices.least_vce_lines(npn, ["xdut.xt1"], "late")
    assert lines == ["let headroom = vecmin((v(e1)-v(t1)) + 10 * (1 - late))", "echo least vce xdut.xt1 $&headroom"]


def test_least_keeps_the_smallest_in_either_order():
    first = "least vce xdut.xt1 0.41\nleast vce xdut.xt1 0.35\nleast vce xdut.xt2 0.5\n"
    second = "least vce xdut.xt2 0.5\nleast vce xdut.xt1 0.35\nleast vce xdut.xt1 0.41\n"
    for text in (first, second):
        assert devices.read_least(text) == {"xdut.xt1": 0.35, "xdut.xt2": 0.5}
    with pytest.raises(ListingError, match="not understood"):
        devices.read_least("least vce xdut.xt1 low\n")


def test_peaks_keep_the_largest_in_either_order():
    first = "peak mos xdut.xm 0.8\npeak mos xdut.xm 1.3\npeak vce xdut.xq 1.1\n"
    second = "peak vce xdut.xq 1.1\npeak mos xdut.xm 1.3\npeak mos xdut.xm 0.8\n"
    for text in (first, second):
        peaks = devices.read_peaks(text)
        assert peaks["mos"] == {"xdut.xm": 1.3}
        assert peaks["vce"] == {"xdut.xq": 1.1}


def test_cut_device_line_fails():
    with pytest.raises(ListingError, match="not understood"):
        devices.parse_listing("   922 : q.xdut.xq.qnpn13g2 c b\n")


def test_empty_listing_fails():
    with pytest.raises(ListingError, match="no npn13G2"):
        devices.parse_listing("Circuit: nothing here\n")


def test_garbled_peak_fails():
    with pytest.raises(ListingError, match="not understood"):
        devices.read_peaks("peak vce xdut.xq nan?\n")
    with pytest.raises(ListingError, match="not understood"):
        devices.read_peaks("peak vce xdut.xq\n")
    with pytest.raises(ListingError, match="not understood"):
        devices.read_peaks("peak vce xdut.xq nan\n")


def test_thermal_target_of_a_rising_node():
    # a cell dissipating a constant power from cold: T = 8 (1 - exp(-t / tau))
    tau, window, stop = 4.869e-9, 2e-9, 6e-9
    time = np.linspace(stop - window, stop, 2001)
    rise = 8.0 * (1 - np.exp(-time / tau))
    values = {"xq1": (float(np.trapezoid(rise, time) / window), float(rise[0]), float(rise[-1]))}
    assert devices.thermal_targets(values, window, tau)["xq1"] == pytest.approx(8.0, abs=1e-3)
    # a node preset 2 K too high falls toward the same target
    falling = 8.0 + 2.0 * np.exp(-(time - 0) / tau)
    values = {"xq2": (float(np.trapezoid(falling, time) / window), float(falling[0]), float(falling[-1]))}
    assert devices.thermal_targets(values, window, tau)["xq2"] == pytest.approx(8.0, abs=1e-3)
    # its last value alone would read high
    assert falling[-1] > 8.2


def test_thermal_lines_parse_and_refuse():
    text = "thermal xdut.xq1 3.5 3.0 4.0\nthermal xdut.xq2 1.0 1.0 1.0\n"
    assert devices.read_thermal(text) == {"xdut.xq1": (3.5, 3.0, 4.0), "xdut.xq2": (1.0, 1.0, 1.0)}
    with pytest.raises(devices.ListingError, match="not understood"):
        devices.read_thermal("thermal xdut.xq1 -1e+30 3.0 4.0\n")
    with pytest.raises(devices.ListingError, match="not understood"):
        devices.read_thermal("thermal xdut.xq1 3.5 3.0\n")
    with pytest.raises(devices.ListingError, match="no thermal"):
        devices.read_thermal("peak vce xdut.xq1 1.2\n")

