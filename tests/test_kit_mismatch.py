"""The kit's threshold mismatch against numbers worked out from the model cards."""
import pytest

from lapse.kit.sky130 import vth_sigma_v


def test_nmos_input_device():
    # 3.356 mV um / sqrt(0.45 um2) = 5.003 mV, times 1.4187 * 1.0467 * 1.1234 = 1.6682
    assert vth_sigma_v("nmos", 3.0, 0.15) == pytest.approx(8.346e-3, rel=1e-3)


def test_pmos_is_not_scaled():
    # 5.856 mV um / sqrt(0.063 um2) = 23.33 mV, with no width or length factor
    assert vth_sigma_v("pmos", 0.42, 0.15) == pytest.approx(23.33e-3, rel=1e-3)


def test_larger_device_matches_better_both_orders():
    small, large = vth_sigma_v("nmos", 1.0, 0.15), vth_sigma_v("nmos", 4.0, 0.6)
    assert large < small
    assert vth_sigma_v("pmos", 4.0, 0.6) < vth_sigma_v("pmos", 1.0, 0.15)


@pytest.mark.parametrize("kind, w, l", [("nokind", 1.0, 0.15), ("nmos", 0.0, 0.15), ("pmos", 1.0, -0.15)])
def test_bad_input_fails(kind, w, l):
    with pytest.raises(ValueError):
        vth_sigma_v(kind, w, l)
