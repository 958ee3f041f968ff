"""How the cell netlists write a FET's fingers"""

import os
from pathlib import Path

from jabsizer import ngspice
from jabsizer.netlist import write_all
from jabsizer.record import load

REPO = Path(__file__).resolve().parents[1]
RECORDS = [REPO / "designs" / "classab_amp.toml", REPO / "designs" / "templates.toml"]
STUDY = REPO / "benches" / "studies" / "finger_mismatch.sp"


def fet_lines(path: Path) -> dict[str, dict[str, str]]:
    """The sizes of every FET line of one written subcircuit, by instance name."""
    lines = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and "fet" in fields[5]:
            lines[fields[0]] = dict(field.split("=") for field in fields[6:])
    return lines


def test_fingers_set_mult_and_m(tmp_path):
    for record_path in RECORDS:
        print(f"writing the cells of {record_path.name}")
        written = write_all(record_path, tmp_path / record_path.stem)

        # check the record's own devices, one line each
        record = load(record_path)
        for cell in record.cells:
            lines = fet_lines(tmp_path / record_path.stem / f"{cell.name}.spice")
            assert sorted(lines) == sorted(f"X{device.name}" for device in cell.devices)
            for device in cell.devices:
                sizes = lines[f"X{device.name}"]
                assert sizes["mult"] == sizes["m"] == str(device.fingers), (cell.name, device.name, sizes)

        # check every FET line the level plan writes too
        for path in written:
            for name, sizes in fet_lines(path).items():
                assert sizes["mult"] == sizes["m"], (path.name, name, sizes)


def test_study_sigma_follows_fingers(tmp_path):
    print("running the finger mismatch study, 40 samples")
    deck = STUDY.read_text().replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/")
    log = ngspice.run(deck, tmp_path)
    found = ngspice.read_prints(
        log, ["finger_current_ua", "sigma_mult8_mv", "sigma_mult2_mv", "fingers_drawn_mult8", "fingers_drawn_mult2"]
    )
    ratio = found["sigma_mult2_mv"] / found["sigma_mult8_mv"]
    print(f"sigma {found['sigma_mult2_mv']:.3f} mV at 2 fingers, {found['sigma_mult8_mv']:.3f} mV at 8, ratio {ratio:.2f}")

    # compare with the expected ratio of 2, allowing for 40 samples
    assert 1.5 < ratio < 2.7
    assert abs(found["fingers_drawn_mult8"] - 8) < 0.1
    assert abs(found["fingers_drawn_mult2"] - 2) < 0.05
