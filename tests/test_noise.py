# ============================================================================
# test_noise.py    Device contributions of a noise listing
# ============================================================================

import pytest

from ramuf.noise import NoiseError, contributions

LISTING = """\
inoise_total = 8.3e-05
onoise_total = 5.0e-05
onoise_total.m.xdut.xbp.xvi.xm28.msky130_fd_pr__nfet_01v8_lvt = 3.0e-05
onoise_total.m.xdut.xbp.xvi.xm28.msky130_fd_pr__nfet_01v8_lvt.1overf = 2.9e-05
onoise_total.m.xdut.xbp.xvi.xm28.msky130_fd_pr__nfet_01v8_lvt.id = 7.0e-06
onoise_total.r.xdut.xhp.xvi.xr1.rsky130_fd_pr__res_high_po_1p41 = 4.0e-05
"""


def test_devices_and_total():
    total, parts = contributions(LISTING)
    assert total == pytest.approx(5.0e-05)
    assert parts == {
        "m.xdut.xbp.xvi.xm28.msky130_fd_pr__nfet_01v8_lvt": pytest.approx(3.0e-05),
        "r.xdut.xhp.xvi.xr1.rsky130_fd_pr__res_high_po_1p41": pytest.approx(4.0e-05),
    }


def test_missing_total_fails():
    with pytest.raises(NoiseError, match="onoise_total"):
        contributions(LISTING.replace("onoise_total = 5.0e-05\n", ""))


def test_garbled_line_fails():
    with pytest.raises(NoiseError, match="unreadable"):
        contributions(LISTING + "onoise_total.m.x = 1.0e-0x5\n")


def test_negative_figure_fails():
    with pytest.raises(NoiseError, match="not a noise figure"):
        contributions(LISTING.replace("= 4.0e-05", "= -4.0e-05"))


def test_no_device_fails():
    with pytest.raises(NoiseError, match="no device"):
        contributions("onoise_total = 5.0e-05\n")
