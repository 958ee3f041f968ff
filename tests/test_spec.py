"""Spec file reader"""

import tomllib
from pathlib import Path

import pytest

from jabsizer.spec import SpecError, load

# The kit lookup needs PDK_ROOT with sky130A; without it every test here fails.

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "classab_amp.toml"
LIMITS = REPO / "signoff" / "classab_amp.limits.toml"

# A stretch row of the binding figure loop.dc_gain_db, for the min side.
GAIN_STRETCH_ROW = """
[[row]]
name = "dc_gain_stretch"
figure = "loop.dc_gain_db"
min = {min}
unit = "dB"
binds = false
about = "as dc_gain"
"""


def edited(tmp_path: Path, old: str, new: str) -> Path:
    """The real spec file with one passage replaced, written to tmp_path."""
    text = SPEC.read_text()
    assert text.count(old) == 1, f"{old!r} is not exactly once in {SPEC}"
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(path: Path, key: str) -> str:
    """Load a bad file; the error names file and key, and nothing is written."""
    with pytest.raises(SpecError) as error:
        load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {key}: "), message
    assert [item for item in path.parent.iterdir() if item != path] == []
    return message


def test_real_spec_loads():
    spec = load(SPEC)
    assert spec.kit.name == "sky130A"
    assert spec.topology == "classab_sf"
    assert spec.vdd_v == 1.8
    assert len(spec.corners) == 5
    assert spec.temps_c == (-40.0, 27.0, 85.0)
    assert abs(spec.cs_f - 750e-15) < 1e-27
    assert spec.settle_band == 0.001
    assert spec.feedback_factor == 0.25
    assert spec.sine_hz == 1e6
    assert abs(spec.ibias_a - 20e-6) < 1e-18

    # Order points corners first
    points = spec.points()
    assert len(points) == 15
    assert [(corner.name, temp) for corner, temp in points[:4]] == [("tt", -40), ("tt", 27), ("tt", 85), ("ss", -40)]

    # Look rows up by name
    assert spec.row("offset_sigma").samples == 40
    assert [row.name for row in spec.binding_rows()][-1] == "hd3"
    with pytest.raises(SpecError) as error:
        spec.row("gain")
    assert str(error.value).startswith(f"{SPEC}: row: no row named 'gain'")


def test_rows_equal_signoff_limits():
    spec = load(SPEC)
    with LIMITS.open("rb") as stream:
        limits = tomllib.load(stream)["spec"]
    assert [row.name for row in spec.rows] == [entry["name"] for entry in limits]
    for row, entry in zip(spec.rows, limits):
        # Compare every key the limits give
        assert set(entry) <= {"name", "figure", "min", "max", "unit", "stretch", "about", "at", "samples", "statistic"}
        assert set(entry.get("at", {})) <= {"temp"}
        assert row.figure == entry["figure"], row.name
        assert row.min == entry.get("min"), row.name
        assert row.max == entry.get("max"), row.name
        assert row.unit == entry["unit"], row.name
        assert row.binds == (not entry.get("stretch", False)), row.name
        assert row.temps == tuple(entry.get("at", {}).get("temp", ())), row.name
        assert row.samples == entry.get("samples"), row.name
        assert row.statistic == entry.get("statistic"), row.name
        assert row.about == entry["about"], row.name


def test_unreadable_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError) as error:
        load(path)
    assert str(error.value).startswith(f"{path}: cannot read: ")
    assert list(tmp_path.iterdir()) == []


def test_bad_toml(tmp_path):
    path = edited(tmp_path, 'vdd = "1.8 V"', 'vdd = "1.8 V')
    with pytest.raises(SpecError) as error:
        load(path)
    assert str(error.value).startswith(f"{path}: not valid TOML: ")
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize(
    "old, new, key, detail",
    [
        ('topology = "classab_sf"\n', "", "topology", "missing key"),
        ('cload = "1 pF"\n', "", "feedback.cload", "missing key"),
        ('max = 50\nunit = "ns"\n', "max = 50\n", "row[2].unit", "missing key"),
        ('process = "tt"\nres = "typ"\n', 'process = "tt"\n', "corner[0].res", "missing key"),
        ("samples = 40\n", "", "row[7].samples", "go together"),
        ('kit = "sky130A"\n', 'kit = "sky130A"\nowner = "analog"\n', "owner", "unknown key"),
        ('vdd = "1.8 V"\n', 'vdd = "1.8 V"\nvss = "0 V"\n', "supply.vss", "unknown key"),
        ('name = "tt"\n', 'name = "tt"\ntemp = 27\n', "corner[0].temp", "unknown key"),
        ('name = "hd3_stretch"\n', 'name = "hd3_stretch"\nstretch = true\n', "row[6].stretch", "unknown key"),
        ("factor = 0.25", "factor = true", "feedback.factor", "must be a number"),
        ('dc_gain_db"\nmin = 50', 'dc_gain_db"\nmin = "50"', "row[0].min", "must be a number"),
        ('pm_deg"\nmin = 50', 'pm_deg"\nmin = true', "row[1].min", "must be a number"),
        ("max = 15", "max = nan", "row[9].max", "finite"),
        ('unit = "mA"\nbinds = true', 'unit = "mA"\nbinds = "yes"', "row[3].binds", "true or false"),
        ('["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"]', '"nfet_01v8"', "devices", "array"),
        ("samples = 40", "samples = 40.0", "row[7].samples", "integer"),
        ('cs = "750 fF"', 'cs = "750"', "feedback.cs", "NUMBER F"),
        ('cs = "750 fF"', "cs = 750e-15", "feedback.cs", "NUMBER F"),
        ('cs = "750 fF"', 'cs = "750 fA"', "feedback.cs", "unit must be F"),
        ('cs = "750 fF"', 'cs = "750fF"', "feedback.cs", "NUMBER F"),
        ('cs = "750 fF"', 'cs = "7.5.0 fF"', "feedback.cs", "NUMBER F"),
        ('cs = "750 fF"', 'cs = "750 ffF"', "feedback.cs", "unit must be F"),
        ('"-40 C", ', '"-40", ', "supply.temperatures[0]", "NUMBER C"),
        ('settle_band = "0.1 %"', 'settle_band = "0.1"', "signals.settle_band", "NUMBER %"),
        ('sine_frequency = "1 MHz"', 'sine_frequency = "1 MV"', "signals.sine_frequency", "unit must be Hz"),
        ('ibias = "20 uA"', "ibias = 20e-6", "bias.ibias", "NUMBER A"),
        ('vcm = "0.9 V"', 'vcm = "1.9 V"', "feedback.vcm", "supply"),
        ("factor = 0.25", "factor = 0", "feedback.factor", "(0, 1]"),
        ("factor = 0.25", "factor = 1.01", "feedback.factor", "(0, 1]"),
        ('dc_gain_db"\nmin = 50\n', 'dc_gain_db"\n', "row[0]", "needs min, max or both"),
        ('max = 50\nunit = "ns"', 'min = 60\nmax = 50\nunit = "ns"', "row[2].max", "above min"),
        ('max = 50\nunit = "ns"', 'min = 50\nmax = 50\nunit = "ns"', "row[2].max", "above min"),
        ("max = -65", "max = -49.99", "row[6].max", "looser than max -50 of binding row hd3"),
        ("about = \"input-referred differential noise density at 1 MHz\"\n",
         "about = \"input-referred differential noise density at 1 MHz\"\n" + GAIN_STRETCH_ROW.format(min=49.99),
         "row[10].min", "looser than min 50 of binding row dc_gain"),
        ('unit = "dBc"\nbinds = false', 'unit = "dB"\nbinds = false', "row[6].unit", "differs"),
        ('topology = "classab_sf"', 'topology = "classab_folded"', "topology", "not a known topology"),
        ('name = "hd3_stretch"', 'name = "hd3"', "row[6].name", "earlier row"),
        ('name = "fs"', 'name = "sf"', "corner[4].name", "earlier corner"),
        ('res = "typ"', 'res = "nominal"', "corner[0].res", "typ, low, high"),
        ('cap = "typ"', 'cap = "medium"', "corner[0].cap", "typ, low, high"),
        # The models library has a section ll, but the kit does not take it as a corner.
        ('process = "tt"', 'process = "ll"', "corner[0].process", "not a corner of kit sky130A"),
        # The models define pfet_01v8_hvt, but the kit does not take it as a device type.
        ('"pfet_01v8_lvt"]', '"pfet_01v8_hvt"]', "devices[2]", "not a device type of kit sky130A"),
        ('kit = "sky130A"', 'kit = "nokit"', "kit", "'nokit' not found under PDK_ROOT"),
        ('unit = "dB"\nbinds = true\ntemps = [-40, 27, 85]', 'unit = "dB"\nbinds = true\ntemps = [-40, 27, 125]',
         "row[0].temps[2]", "not among supply.temperatures"),
    ],
)
def test_bad_spec_names_file_and_key(tmp_path, old, new, key, detail):
    message = refused(edited(tmp_path, old, new), key)
    assert detail in message


@pytest.mark.parametrize(
    "old, new, name, side, limit",
    [
        ("max = -65", "max = -50", "hd3_stretch", "max", -50),
        ("about = \"input-referred differential noise density at 1 MHz\"\n",
         "about = \"input-referred differential noise density at 1 MHz\"\n" + GAIN_STRETCH_ROW.format(min=50),
         "dc_gain_stretch", "min", 50),
    ],
)
def test_stretch_row_as_tight_as_binding_row_loads(tmp_path, old, new, name, side, limit):
    row = load(edited(tmp_path, old, new)).row(name)
    assert not row.binds
    assert getattr(row, side) == limit


def test_feedback_factor_one_loads(tmp_path):
    assert load(edited(tmp_path, "factor = 0.25", "factor = 1")).feedback_factor == 1.0
