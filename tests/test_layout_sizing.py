import pytest

from arnica.layout.currents import cuts_for, metal_capacity, width_for
from arnica.layout.power import lateral_current
from arnica.layout.router import stack_width, via_size


def test_narrow_metal_carries_its_fixed_current():
    # Metal2 up to 0.3 um carries 0.6 mA whatever its width (SG13G2 Process Specification, section 2.15)
    assert width_for(0.6, "Metal2") == pytest.approx(0.2)
    assert width_for(0.61, "Metal2") == pytest.approx(0.31)
    assert metal_capacity("Metal2", 0.3) == pytest.approx(0.6)
    assert metal_capacity("Metal2", 0.31) == pytest.approx(0.62)


def test_below_minimum_width_carries_nothing():
    assert metal_capacity("Metal1", 0.15) == 0.0
    assert metal_capacity("TopMetal2", 1.99) == 0.0


def test_wide_metal_by_hand():
    # 20 mA on TopMetal1 at 15 mA/um is 1.34 um, but the layer's minimum is 1.64 um
    assert width_for(20.0, "TopMetal1") == pytest.approx(1.64)
    assert width_for(30.0, "TopMetal1") == pytest.approx(2.0)


def test_stacked_metals_share_the_current():
    # 4 mA on Metal2 and Metal3 is 2 mA each, 1 um each at 2 mA/um
    assert stack_width(4.0, ["Metal2", "Metal3"]) == pytest.approx(1.0)
    assert stack_width(4.0, ["Metal2"]) == pytest.approx(2.0)


def test_cut_count_just_past_its_limit():
    assert cuts_for(0.4, "Via1") == 1
    assert cuts_for(0.401, "Via1") == 2
    assert cuts_for(10.0, "TopVia2") == 1
    assert cuts_for(10.01, "TopVia2") == 2


def test_via_stack_grows_with_its_current():
    small = via_size("Metal2", "Metal3", 0.4)
    large = via_size("Metal2", "Metal3", 4.0)
    assert small[0] < large[0]
    # ten cuts need four rows of four: 0.19 um cuts at 0.48 um pitch inside 0.05 um of enclosure
    # span 0.1 + 0.19 + 3 * 0.48 = 1.73 um, and the stack grows in 0.1 um steps from 0.3 um
    assert large == pytest.approx((1.8, 1.8))


@pytest.mark.parametrize("sources, sinks, worst", [
    # fed at the left, drained at the right: the whole current crosses the bus
    ([(0.0, 1.0), (1.0, 1.0)], [(2.0, 1.0), (3.0, 1.0)], 2.0),
    # the same in the other order
    ([(2.0, 1.0), (3.0, 1.0)], [(0.0, 1.0), (1.0, 1.0)], 2.0),
    # interleaved: at most one feed's worth crosses
    ([(0.0, 1.0), (2.0, 1.0)], [(1.0, 1.0), (3.0, 1.0)], 1.0),
    ([(1.0, 1.0), (3.0, 1.0)], [(0.0, 1.0), (2.0, 1.0)], 1.0),
])
def test_lateral_current_is_the_largest_running_sum(sources, sinks, worst):
    assert lateral_current(sources, sinks) == pytest.approx(worst)
