"""ngspice runner and raw-file reader"""

import struct

import numpy as np
import pytest

from jabsizer import ngspice
from jabsizer.ngspice import SimError

HEADER = (
    b"Title: t\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
    b"Variables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(@m.x0.m1[id])\tcurrent\nBinary:\n"
)


def write(tmp_path, blob):
    path = tmp_path / "t.raw"
    path.write_bytes(blob)
    return path


def test_reads_two_plots_and_unwraps_device_names(tmp_path):
    data = struct.pack("<4d", 0.0, 1e-6, 0.5, 2e-6)
    plots = ngspice.read_raw(write(tmp_path, HEADER + data + HEADER + data))
    assert len(plots) == 2
    assert plots[1].variables == ("v(v-sweep)", "@m.x0.m1[id]")
    assert np.array_equal(plots[0]["@m.x0.m1[id]"], [1e-6, 2e-6])


@pytest.mark.parametrize(
    "blob, message",
    [
        (HEADER.replace(b"Flags: real\n", b"Flags: real\nNot a header\n") + bytes(32), "unreadable header line"),
        (HEADER + bytes(24), "data cut short"),
        (HEADER + struct.pack("<4d", 0.0, float("nan"), 0.5, 1.0), "is nan"),
        (HEADER + struct.pack("<4d", 0.0, 1.0, float("inf"), 1.0), "is inf"),
        (HEADER.replace(b"Flags: real", b"Flags: complex") + bytes(32), "only real plots"),
        (HEADER.replace(b"No. Variables: 2", b"No. Variables: 3") + bytes(48), "2 variables listed, header says 3"),
        (b"", "holds no plot"),
    ],
)
def test_garbled_raw_fails(tmp_path, blob, message):
    with pytest.raises(SimError, match=message):
        ngspice.read_raw(write(tmp_path, blob))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimError, match="cannot read"):
        ngspice.read_raw(tmp_path / "none.raw")


def test_prints_are_read_and_faults_named():
    log = "Doing analysis\ngm_0 = 1.5e-04\nid_0 = 2.000000000000e-05\n"
    assert ngspice.read_prints(log, ["gm_0", "id_0"]) == {"gm_0": 1.5e-4, "id_0": 2e-5}
    with pytest.raises(SimError, match="printed no gds_0"):
        ngspice.read_prints(log, ["gm_0", "gds_0"])
    with pytest.raises(SimError, match="gm_0 is nan"):
        ngspice.read_prints("gm_0 = nan\n", ["gm_0"])
    with pytest.raises(SimError, match="unparsed value"):
        ngspice.read_prints("gm_0 = 1.5e-0x4\n", ["gm_0"])


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "bad deck\nv1 a 0 1\nx1 a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError):
        ngspice.run(deck, tmp_path / "run")


def test_missing_executable_fails(tmp_path):
    with pytest.raises(SimError, match="not on PATH"):
        ngspice.run("t\n.end\n", tmp_path / "run", executable="ngspice-not-installed")
