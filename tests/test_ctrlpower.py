"""Control power bench: figures, kit cells and the edge comparison."""

from pathlib import Path

import numpy as np
import pytest

from divrise import ctrlpower
from divrise.waves import WaveError, read_table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TOLERANCE = 5e-9


def replaced(table, name, edges, rise=1e-9):
    """A copy of table whose signal name starts low and toggles at each time in edges, with 1 ns ramps."""
    time = np.union1d(table["time"], [when + step for when in edges for step in (0.0, rise)])
    copy = {key: np.interp(time, table["time"], values) for key, values in table.items()}
    copy["time"] = time
    points, level = [(time[0], 0.0)], 0.0
    for when in edges:
        points += [(when, level), (when + rise, VDD - level)]
        level = VDD - level
    points.append((time[-1], level))
    copy[name] = np.interp(time, *zip(*points))
    return copy


@pytest.fixture
def rtl():
    return read_table(CASES / "ctrlpower_rtl.txt")


@pytest.fixture
def gate():
    return read_table(CASES / "ctrlpower_gl.txt")


def test_figures_from_the_log():
    figures = ctrlpower.parse_figures((CASES / "ctrlpower_rtl.log").read_text())
    analog, stage = ctrlpower.require(figures, ["analog_w", "pstage_w"], "deck A")
    assert analog == pytest.approx(7.103483e-05)
    assert stage == pytest.approx(1.806819e-03)
    # a log without the measure fails
    with pytest.raises(WaveError):
        ctrlpower.require(figures, ["logic_w"], "deck B")


def test_garbled_measure_fails():
    with pytest.raises(WaveError):
        ctrlpower.parse_figures("analog_w = 7.1e-05\nlogic_w = failed\n")


def test_log_problems():
    assert ctrlpower.first_problem((CASES / "ctrlpower_rtl.log").read_text()) is None
    assert ctrlpower.first_problem("Note: ok\nError: no such vector v(xdut.req_c)\n") == "Error: no such vector v(xdut.req_c)"
    assert "failed" in ctrlpower.first_problem("meas tran logic_w avg logic from=8.5e-06 to=1.85e-05 failed!\n")
    assert "too small" in ctrlpower.first_problem("doAnalyses: TRAN:  Timestep too small; time = 4.0e-06\n")


def test_matching_edges_known_answer(rtl, gate):
    found, offsets = ctrlpower.compare(rtl, gate, ["par_c", "drven_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert found == []
    assert len(offsets) == 7
    assert offsets == pytest.approx([1.2e-9] * 7, abs=0.01e-9)


def test_missing_and_extra_edges(rtl):
    # parity at half the rate: the rise at 4 us is missing, the fall at 3 us moves to 4 us, and two falls are missing
    half = replaced(rtl, "par_c", [(2.0 + 2 * k) * 1e-6 - 0.5e-9 for k in range(3)])
    found, _ = ctrlpower.compare(rtl, half, ["par_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert sorted(kind for _, kind, _, _ in found) == ["falling missing", "falling missing", "falling moved",
                                                      "rising missing"]
    assert [b - a for _, kind, a, b in found if kind == "falling moved"] == [pytest.approx(1e-6, abs=1e-12)]

    # a 100 ns glitch low in each high phase gives twice the edges: three extra of each direction, or, the other
    # way round, three missing
    edges = []
    for k in range(3):
        rise = (2.0 + 2 * k) * 1e-6 - 0.5e-9
        edges += [rise, rise + 0.4e-6, rise + 0.5e-6, rise + 1e-6]
    glitched = replaced(rtl, "par_c", edges)
    found, _ = ctrlpower.compare(rtl, glitched, ["par_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert sorted(kind for _, kind, _, _ in found) == ["falling extra"] * 3 + ["rising extra"] * 3
    found, _ = ctrlpower.compare(glitched, rtl, ["par_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert sorted(kind for _, kind, _, _ in found) == ["falling missing"] * 3 + ["rising missing"] * 3


@pytest.mark.parametrize("offset", [6e-9, -6e-9, 3.5e-6, -2.3e-6])
def test_moved_edge_either_way(rtl, offset):
    # move the driver enable alone, late or early, by a little over the bound and by microseconds
    moved = replaced(rtl, "drven_c", [5.0e-6 - 0.5e-9 + offset])
    found, _ = ctrlpower.compare(rtl, moved, ["drven_c", "par_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert len(found) == 1
    name, kind, reference, candidate = found[0]
    assert (name, kind) == ("drven_c", "rising moved")
    assert candidate - reference == pytest.approx(offset, abs=0.01e-9)
    assert f"({offset * 1e9:+.1f} ns)" in ctrlpower.describe(found[0])


@pytest.mark.parametrize("offset", [4e-9, -4e-9])
def test_edge_inside_the_bound_matches(rtl, offset):
    moved = replaced(rtl, "drven_c", [5.0e-6 - 0.5e-9 + offset])
    found, offsets = ctrlpower.compare(rtl, moved, ["drven_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert found == []
    assert offsets == [pytest.approx(abs(offset), abs=0.01e-9)]


def test_level_at_the_start(rtl):
    inverted = dict(rtl)
    inverted["drven_c"] = VDD - rtl["drven_c"]
    found, _ = ctrlpower.compare(rtl, inverted, ["drven_c"], VDD / 2, 0.5e-6, TOLERANCE)
    assert ("drven_c", "level", 0.5e-6, 0.5e-6) in found


def test_match_edges_pairs_in_order():
    # one edge 2 us late between edges that match is a single moved edge, not a missing and an extra one
    found = ctrlpower.match_edges([1e-6, 3e-6, 7e-6], [1e-6, 5e-6, 7e-6], TOLERANCE)
    assert found == [("moved", 3e-6, 5e-6)]
    # an edge that lands on the next one's time leaves the earlier missing and the later extra
    found = ctrlpower.match_edges([1e-6, 3e-6, 5e-6], [1e-6 + 1e-9, 5e-6, 5e-6 + 1e-9], TOLERANCE)
    assert found == [("missing", 3e-6, None), ("extra", None, 5e-6 + 1e-9)]


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "ctrlpower_gl.txt")
    with pytest.raises(WaveError):
        read_table(CASES / "ctrlpower_garbled.txt")


def test_signal_missing_from_a_table_fails(rtl, gate):
    with pytest.raises(WaveError):
        ctrlpower.compare(rtl, gate, ["seghold_c"], VDD / 2, 0.5e-6, TOLERANCE)


def test_pwl_keeps_the_edges():
    # a step with a slow 10 ns ramp sampled every 10 ps keeps its four corners, and ringing below the resolution goes
    time = np.linspace(0, 10e-6, 1000001)
    values = np.interp(time, [0, 4e-6, 4.01e-6, 10e-6], [0, 0, VDD, VDD]) + 0.01 * np.sin(time / 3e-9) * (time < 1e-6)
    points = ctrlpower.pwl_points(time, values, 0.02 * VDD)
    assert len(points) == 4
    rebuilt = np.interp(time, *zip(*points))
    assert np.max(np.abs(rebuilt - values)) < 0.02 * VDD
    assert points[1][0] == pytest.approx(4e-6, abs=20e-12) and points[2][0] == pytest.approx(4.01e-6, abs=20e-12)


def test_kit_cells_are_taken_with_what_they_use():
    kit = "\n".join([
        "* kit",
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        ".ends",
        ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X",
        "X0 n A VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1",
        "X1 X n VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1",
        ".ends",
        ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y",
        ".ends",
    ])
    text = ctrlpower.kit_cells({"sky130_fd_sc_hd__buf_1"}, kit)
    assert ".subckt sky130_fd_sc_hd__inv_1" in text and ".subckt sky130_fd_sc_hd__buf_1" in text
    assert "nand2_1" not in text
    with pytest.raises(WaveError):
        ctrlpower.kit_cells({"sky130_fd_sc_hd__nokit_1"}, kit)


def test_cell_names_read_continued_lines():
    netlist = "x1 a b VSS VSS VDD VDD\n+ y sky130_fd_sc_hd__nand2_1\nx2 a VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1\n"
    assert ctrlpower.cell_names(netlist) == {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"}


def test_runs_only_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrlpower.main([]) == 1
