"""Devices biased at a point"""

import dataclasses

import pytest

from jabsizer.amp import devices
from jabsizer.amp.devices import NFET, BiasError, Devices, SizingError
from jabsizer.record import RecordError, provisional_cm
from jabsizer.resistors import Resistors


@pytest.fixture(scope="module")
def typical(rec, coarse):
    return Devices(coarse, dict(rec.finger_w_um), "tt", 27)


def test_a_diode_sits_at_its_own_vgs(typical):
    vgs = typical.diode_vgs(NFET, 10e-6, 4, 1.0)
    print(f"diode at 10 uA, 4 fingers: vgs {vgs:.4f} V")
    assert vgs == pytest.approx(typical.vgs(NFET, 10e-6, 4, 1.0, vgs), abs=1e-3)
    assert typical.bias_vgs(2.5e-6, 1.0) == typical.diode_vgs(NFET, 2.5e-6, 1, 1.0)


def test_whole_device_scales_with_fingers(typical, rec):
    one = typical.small_signal(NFET, 1, 0.5, 0.7, 0.9)
    four = typical.small_signal(NFET, 4, 0.5, 0.7, 0.9)
    assert sorted(one) == sorted(devices.SMALL_SIGNAL)
    assert four["gm"] == pytest.approx(4 * one["gm"])
    assert one["gm"] == typical.value(NFET, "gm_w", 0.5, 0.7, 0.9) * rec.finger_w_um[NFET]


def test_a_current_gives_back_its_vgs(typical):
    vgs, values = typical.at_current(NFET, 20e-6, 4, 0.5, 0.9)
    current = typical.total(NFET, "id_w", 4, 0.5, vgs, 0.9)
    assert current == pytest.approx(20e-6, rel=1e-3)
    assert values["gm"] > 0


def test_a_temperature_off_the_tables_is_refused(rec, coarse):
    with pytest.raises(BiasError, match="27.5 C is not a temperature of the tables"):
        Devices(coarse, dict(rec.finger_w_um), "tt", 27.5)


def test_a_fixed_point_that_does_not_settle_fails():
    assert devices.settle(lambda v: 0.5 * v + 0.1, 0.0, "halving") == pytest.approx(0.2, abs=1e-5)
    with pytest.raises(BiasError, match="swinging does not settle"):
        devices.settle(lambda v: -v + 1e-3, 0.0, "swinging")


def test_a_resistor_shorter_than_its_contacts_is_refused():
    table = Resistors({"sense": 200.0}, {"sense": 2000.0}, {})
    assert devices.resistor_length(table, "sense", 20200.0) == 10.0
    assert devices.resistor_length(table, "sense", 220.0) == 0.01
    for ohm in (206.0, 190.0):
        with pytest.raises(SizingError, match="shorter than its contacts"):
            devices.resistor_length(table, "sense", ohm)


def test_cells_take_the_record_s_compensation_or_the_provisional_one(rec):
    assert rec.cells_cm() == rec.cm
    bare = dataclasses.replace(rec, cm=None)
    assert bare.cells_cm() == provisional_cm(rec.levels)
    assert bare.cells_cm().degeneration_ohm == 50e3
    with pytest.raises(RecordError, match="no level plan"):
        dataclasses.replace(rec, cm=None, levels=None).cells_cm()
