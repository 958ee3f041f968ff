"""Operating-point checks"""

import pytest

from jabsizer.measure.oppoint import DevicePoint, Miss, OpError, read_devices, saturation_misses, worst

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
xop.xmp.vds = -6.500000e-01
xop.xmp.vdsat = -1.500000e-01
xop.xmp.id = -2.000000e-05
xop.xmn.vds = 3.000000e-01
xop.xmn.vdsat = 1.200000e-01
xop.xmn.id = 2.000000e-05
"""
LABELS = ["xop.xmp", "xop.xmn"]


def device(label, margin):
    return DevicePoint(label, 0.2 + margin, 0.2, 1e-5)


def test_margin_below_limit_by_1mv_is_a_miss():
    points = {"tt 27 C": {"low": device("low", 0.049), "high": device("high", 0.051)}}
    assert [miss.label for miss in saturation_misses(points, 0.05)] == ["low"]


def test_margin_exactly_at_limit_passes():
    # Take the limit from the device itself, because 0.05 has no exact float difference here
    at_limit = DevicePoint("edge", 0.25, 0.2, 1e-5)
    assert saturation_misses({"tt 27 C": {"edge": at_limit}}, at_limit.margin) == []


def test_misses_sorted_worst_first():
    points = {"ff 85 C": {"a": device("a", 0.01)}, "ss -40 C": {"a": device("a", -0.02), "b": device("b", 0.03)}}
    assert [(miss.point, miss.label) for miss in saturation_misses(points, 0.05)] == [
        ("ss -40 C", "a"),
        ("ff 85 C", "a"),
        ("ss -40 C", "b"),
    ]


def test_pmos_negative_values_give_positive_margin():
    devices = read_devices(LOG, LABELS)
    assert devices["xop.xmp"].margin == pytest.approx(0.5)
    assert devices["xop.xmp"].current == pytest.approx(-2e-5)
    assert devices["xop.xmn"].margin == pytest.approx(0.18)


@pytest.mark.parametrize(
    "log, message",
    [
        (LOG.replace("xop.xmn.vdsat = 1.200000e-01\n", ""), "xop.xmn: .*printed no xop.xmn.vdsat"),
        (LOG.replace("xop.xmn.vds = 3.000000e-01", "xop.xmn.vds = abc"), "xop.xmn: unparsed value"),
        (LOG.replace("xop.xmp.id = -2.000000e-05", "xop.xmp.id = nan"), "xop.xmp: xop.xmp.id is nan"),
    ],
)
def test_bad_device_line_fails(log, message):
    with pytest.raises(OpError, match=message):
        read_devices(log, LABELS)


def test_empty_label_list_fails():
    with pytest.raises(OpError):
        read_devices(LOG, [])


def test_worst_point_independent_of_corner_order():
    corners = {"ss -40 C": {"m1": device("m1", 0.02)}, "ff 85 C": {"m1": device("m1", 0.08)}}
    expected = Miss("ss -40 C", "m1", pytest.approx(0.02))
    assert worst(corners) == expected
    assert worst(dict(reversed(corners.items()))) == expected


def test_worst_tie_independent_of_corner_order():
    tied = {"ss -40 C": {"m1": device("m1", 0.02)}, "ff 85 C": {"m1": device("m1", 0.02)}}
    assert worst(tied) == worst(dict(reversed(tied.items())))
    assert worst(tied).point == "ff 85 C"


def test_worst_returns_a_passing_device_too():
    assert worst({"tt 27 C": {"m1": device("m1", 0.3)}}).label == "m1"


def test_worst_of_nothing_fails():
    with pytest.raises(OpError):
        worst({})
