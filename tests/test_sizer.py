"""Equation sizing of classab_amp"""

import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jabsizer import record
from jabsizer.amp import input_stage, sizer
from jabsizer.amp.sizer import SmallSignal, predict
from jabsizer.measure.loop import loop_margin, read_loop
from jabsizer.runs import op
from jabsizer.netlist import AMP_CELLS, TOP, write_all
from jabsizer.ngspice import SimError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "classab_amp.toml"

# A hand-worked square-law case: mu Cox, W/L, currents and lambda.
MU_COX = 200e-6
LAMBDA = 0.1


def square_law_gm(w_over_l: float, current: float) -> float:
    return math.sqrt(2 * MU_COX * w_over_l * current)


def hand_case(cc: float) -> SmallSignal:
    gm2_half = square_law_gm(50, 100e-6)
    return SmallSignal(
        gm1=square_law_gm(20, 40e-6),
        gds1=LAMBDA * 40e-6,
        gds_load=LAMBDA * 40e-6,
        rcm=1e6,
        gm_p=gm2_half,
        gds_p=LAMBDA * 100e-6,
        gm_n=gm2_half,
        gds_n=LAMBDA * 100e-6,
        follower_gain=1.0,
        sense_ohm=200e3,
        c1=0.1e-12,
        c2=1.5e-12,
        cc=cc,
        rz=1 / (2 * gm2_half) * 1.001,
        gate_pole_hz=1e13,
        beta=0.25,
    )


def hand_figures(values: SmallSignal) -> tuple[float, float, float]:
    """Gain, GBW and |A| = 1 worked by hand: a dominant pole and the second pole only."""
    r1 = 1 / (2 * LAMBDA * 40e-6 + 1e-6)
    r2 = 1 / (2 * LAMBDA * 100e-6 + 1 / 200e3)
    gm2 = 2 * square_law_gm(50, 100e-6)
    gain = square_law_gm(20, 40e-6) * r1 * gm2 * r2
    gbw = square_law_gm(20, 40e-6) / (2 * math.pi * values.cc)
    c1, c2, cc = values.c1, values.c2, values.cc
    p2 = gm2 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    unity = math.sqrt(p2**2 * (-1 + math.sqrt(1 + 4 * gbw**2 / p2**2)) / 2)
    return gain, gbw, unity


@pytest.mark.parametrize("cc", [0.5e-12, 0.1e-12])
def test_predictions_against_the_square_law_case(cc):
    values = hand_case(cc)
    response, gbw, beta = predict(values)
    gain, hand_gbw, hand_unity = hand_figures(values)
    print(f"Cc {cc * 1e12:g} pF: gain {response.gain:.0f} (hand {gain:.0f}), GBW {gbw / 1e6:.1f} MHz "
          f"(hand {hand_gbw / 1e6:.1f}), |A| = 1 {response.unity_hz() / 1e6:.1f} MHz (hand {hand_unity / 1e6:.1f})")
    assert response.gain == pytest.approx(gain, rel=0.05)
    assert gbw == pytest.approx(hand_gbw, rel=0.05)
    assert response.unity_hz() == pytest.approx(hand_unity, rel=0.05)
    assert beta == 0.25


def test_square_law_case_catches_a_factor_of_two():
    values = hand_case(0.5e-12)
    gain, gbw, unity = hand_figures(values)
    halved = predict(SmallSignal(**{**values.__dict__, "gm1": values.gm1 / 2}))[0]
    assert abs(halved.gain / gain - 1) > 0.4
    assert abs(halved.unity_hz() / unity - 1) > 0.3


def test_gbw_and_unity_gain_frequency_part_where_the_second_pole_is_near():
    values = hand_case(0.1e-12)
    response, gbw, _ = predict(values)
    print(f"GBW {gbw / 1e6:.0f} MHz, |A| = 1 {response.unity_hz() / 1e6:.0f} MHz")
    assert response.unity_hz() < 0.75 * gbw


def test_rows_hold_one_of_each_device_in_every_column():
    top, bottom = sizer.rows_for(28, 2)
    assert len(top) == len(bottom) == 14
    assert top.count("A") == bottom.count("B") == 7
    assert all({a, b} == {"A", "B"} for a, b in zip(top, bottom))


def test_rows_refuse_a_count_that_does_not_fill_them():
    with pytest.raises(sizer.SizingError, match="30 fingers"):
        sizer.rows_for(30, 2)


def test_offset_aim_leaves_room_for_a_40_sample_estimate():
    from jabsizer import spec as spec_mod

    spec = spec_mod.load(ROOT / "specs" / "classab_amp.toml")
    aim = input_stage.offset_aim(spec)
    print(f"offset aim {aim * 1e3:.3f} mV")
    assert 1.6e-3 < aim < 1.8e-3


# Written netlist of the sized amplifier

IDEAL = ("v", "i", "e", "f", "g", "h", "r", "c", "l", "b")


def written(tmp_path):
    return {path.stem: path.read_text() for path in write_all(DESIGN, tmp_path)}


def test_written_amplifier_holds_no_ideal_element(tmp_path):
    texts = written(tmp_path)
    assert set(AMP_CELLS) | {TOP} <= set(texts)
    for name, text in texts.items():
        for line in text.splitlines():
            if not line or line.startswith(("*", ".")):
                continue
            assert line[0].lower() == "x", f"{name}: {line}"
            assert line[0].lower() not in IDEAL


def test_own_subcircuits_are_repeated_never_multiplied(tmp_path):
    texts = written(tmp_path)
    own = set(texts)
    for name, text in texts.items():
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and any(w in own for w in words[1:]):
                assert not any(w.lower().startswith(("m=", "mult=")) for w in words), f"{name}: {line}"


def test_top_cell_ports_in_their_order(tmp_path):
    top = written(tmp_path)[TOP].splitlines()
    subckt = next(line for line in top if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["classab_amp", "inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]


def test_record_without_a_block_fails_with_its_name(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[cell.input_pair]")
    end = text.index("[cell.load_pair]")
    broken = tmp_path / "broken.toml"
    broken.write_text(text[:start] + text[end:])
    fresh = tmp_path / "fresh"
    with pytest.raises(record.RecordError, match="input_pair"):
        write_all(broken, fresh)
    assert not fresh.exists()


# Loop margin of a sampled loop gain

def sampled(poles_hz, gain, start=1e3, stop=1e10):
    freqs = np.logspace(math.log10(start), math.log10(stop), 801)
    loop = gain * np.ones_like(freqs, dtype=complex)
    for pole in poles_hz:
        loop = loop / (1 + 1j * freqs / pole)
    return freqs, loop


def test_loop_margin_of_a_two_pole_loop():
    freqs, loop = sampled((1e5, 50e6), 1000)
    margin = loop_margin(freqs, loop)
    exact = 180 - math.degrees(math.atan(margin.crossover_hz / 1e5) + math.atan(margin.crossover_hz / 50e6))
    print(f"margin {margin.margin_deg:.2f} deg at {margin.crossover_hz / 1e6:.1f} MHz, exact {exact:.2f}")
    assert margin.margin_deg == pytest.approx(exact, abs=0.5)
    assert margin.crossings == 1


def test_loop_margin_is_the_least_over_two_crossings_in_both_orders():
    # A loop that peaks above unity again past its first crossing.
    freqs = np.logspace(3, 10, 1401)
    s = 1j * freqs
    first = 1000 / ((1 + s / 1e5) * (1 + s / 2e8)) * (1 + s / 3e7) ** 2 / (1 + s / 1e9) ** 2 / 10
    margin = loop_margin(freqs, first)
    brute = []
    phase = np.degrees(np.unwrap(np.angle(first)))
    for k in range(len(freqs) - 1):
        if (abs(first[k]) - 1) * (abs(first[k + 1]) - 1) < 0:
            brute.append(180 + phase[k])
    print(f"crossings {margin.crossings}, least {margin.margin_deg:.1f}, brute {brute}")
    assert margin.crossings == len(brute) >= 2
    assert margin.margin_deg == pytest.approx(min(brute), abs=1.0)


def test_loop_that_never_crosses_unity_has_no_margin():
    freqs, loop = sampled((1e5,), 0.5)
    with pytest.raises(SimError, match="never crosses"):
        loop_margin(freqs, loop)


def test_loop_of_positive_feedback_is_refused():
    freqs, loop = sampled((1e5, 50e6), -1000)
    with pytest.raises(SimError, match="not near 0"):
        loop_margin(freqs, loop)


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e4 2.0e3\n")
    with pytest.raises(SimError, match="unreadable"):
        read_loop(path)


def test_operating_point_at_tt_27_of_the_committed_design(tmp_path):
    from jabsizer import spec as spec_mod

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    spec = spec_mod.load(ROOT / "specs" / "classab_amp.toml")
    rec = record.load(DESIGN)
    corner = next(c for c in spec.corners if c.name == "tt")
    from jabsizer import ngspice

    log = ngspice.run(op.deck(spec, rec, ROOT / "cells", corner, 27), tmp_path / "op")
    point = op.read(log, rec, "tt", 27)
    print(f"tt 27 C: CM {point.figures['cm_dev'] * 1e3:+.1f} mV, Ip {point.ip_fraction}, output {point.output_current}")
    assert op.misses([point]) == []


@pytest.mark.parametrize("old, new, key", [
    ("tail_fingers = ", "tail_fingers = 0 #", "amp.tail_fingers"),
    ("cc_f = ", "cc_fF = ", "amp"),
])
def test_garbled_amp_table_fails_naming_its_key(tmp_path, old, new, key):
    broken = tmp_path / "broken.toml"
    broken.write_text(DESIGN.read_text().replace(old, new, 1))
    with pytest.raises(record.RecordError, match=key):
        record.load(broken)


def test_sized_record_reads_back_as_written(tmp_path):
    rec = record.load(DESIGN)
    copy = tmp_path / "copy.toml"
    record.write_record(copy, rec, "copy", "jabsizer levels")
    again = record.load(copy)
    assert (again.amp, again.cells, again.levels) == (rec.amp, rec.cells, rec.levels)
