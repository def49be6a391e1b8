"""Crossover bench: the held deck, the left-out loads and the sum of both."""

import re
from pathlib import Path

import numpy as np
import pytest

from divrise import crossover
from divrise.waves import WaveError, read_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.8
LOCK = 0.5672

# figures of the left-out case log (W, V)
LEFT, DRIVE, SPARE, OUTPUTS = 4.035033e-05, 1.111019e-07, 5.897465e-08, 6.832134e-06
VBP_START, VBP_END = 5.674810e-01, 5.674507e-01


def held_text(name="crossover.sp"):
    template = ROOT / "benches" / name
    return crossover.held_deck(template.read_text(), template.parent, "/h/header.spice", "/h/cells.spice",
                               "/h/kit.spice")


def leftout_log(**changes):
    """The case log of the left-out deck with some measure lines replaced ({name: text})."""
    text = (CASES / "crossover_leftout.log").read_text()
    for name, value in changes.items():
        text = re.sub(rf"(?m)^{name}\s*=.*$", value, text)
    return text


def crossover_table(path, power, flip, stop=40e-6):
    """A crossover table whose input power is constant and whose request rises at flip."""
    time = np.union1d(np.linspace(0, stop, 4001), [flip, flip + 2e-9])
    request = np.interp(time, [0, flip, flip + 2e-9, stop], [0, 0, VDD, VDD])
    rows = np.column_stack([time, request, power * time, np.full_like(time, 1e-3)])
    path.write_text("time req ein il\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_held_code_of_each_deck():
    for name, code in (("crossover.sp", 128), ("crossover80.sp", 80), ("crossover230.sp", 230)):
        assert crossover.held_code((ROOT / "benches" / name).read_text()) == code
    with pytest.raises(WaveError):
        crossover.held_code(".param vdd=1.8 pin_end=1.8m\n")
    with pytest.raises(WaveError):
        crossover.held_code(".param code=80\n.param code=128\n")


def test_held_deck_takes_the_corner_and_writes_out_its_includes():
    text = held_text("crossover80.sp")
    lines = [line for line in text.split("\n") if line.strip()]
    assert lines[0] == "* Crossover input power at code 80"
    assert ".param code=80 pin_end=1.8m" in lines
    assert not any(re.match(r"(?i)\.param\b.*\b(vdd|vref)\s*=", line) for line in lines)
    assert [line for line in lines if line.startswith(".include")] == [
        ".include /h/header.spice", ".include /h/cells.spice", ".include /h/kit.spice"]
    assert not any(line.lower().startswith(".lib") for line in lines)
    # the shared setup and the board are written out in place, with one .end at the end
    assert "vivdd board vdd 0" in lines
    assert "xbreq req 0 0 vdd vdd req_c sky130_fd_sc_hd__buf_1" in lines
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"]
    assert lines[-1] == ".end"
    print(f"held deck: {len(lines)} lines")


def test_held_deck_with_a_missing_include_fails(tmp_path):
    with pytest.raises(WaveError):
        crossover.held_deck("* title\n.include nothing.sp\n.end\n", tmp_path, "h", "n", "k")


def test_left_out_loads_of_the_charger():
    lines, ports = crossover.left_out(crossover.CHARGER.read_text(), held_text())
    names = {line.split()[0].lower() for line in lines}
    assert names == {
        "xbclkc", *(f"xbn{bit}" for bit in range(7)), *(f"xbc{bit}" for bit in range(8)), "xbpar", "xbrun",
        "xbslow", "xben", "xenl", "xenb", "xbseg", "xbdone", "xbsego", "xclkmon", "xiref", "xdpwm",
        "cwenr", "cwenh", "cwok", "cwseg"}
    # the held deck's buffer in place of the enable gates does not hide the charger's and3b
    assert any(line.startswith("xben ") and line.endswith("sky130_fd_sc_hd__and3b_2") for line in lines)
    assert ports[:2] == ["vdd", "vss"]
    assert {"pd_b", "pd_a", "clk_g", "clk_a", "pwm", "ib_dp", "ib_ir", "vbp", "sel_c7", "par_c"} <= set(ports)
    assert not {"code0", "par", "clk_ok", "os", "en_req"} & set(ports)
    print(f"left out: {len(lines)} elements, {len(ports)} ports")


def test_left_out_fails_on_what_it_cannot_place():
    charger = crossover.CHARGER.read_text()
    with pytest.raises(WaveError):
        crossover.left_out(charger.replace("cwok clk_ok VSS 8f", "rok clk_ok VSS 1k"), held_text())
    with pytest.raises(WaveError):
        crossover.left_out(charger.replace(".subckt charger", ".subckt other"), held_text())
    with pytest.raises(WaveError):
        crossover.connection("sns")


def test_controller_sources_hold_the_code():
    def high(code):
        lines = crossover.controller_sources(code)
        return [bit for bit in range(8) if f"vsel{bit} sel_c{bit} 0 {{vdd}}" in lines]

    assert high(230) == [1, 2, 5, 6, 7]
    assert high(80) == [4, 6]
    assert high(128) == [7]


def test_leftout_deck_text():
    deck = crossover.leftout_deck("/h/header.spice", "/h/kit.spice", "/h/cells.spice", crossover.CHARGER.read_text(),
                                  held_text("crossover230.sp"), crossover.BOARD.read_text(), 230, LOCK, 20e-9,
                                  6.5e-6, 8.5e-6)
    lines = deck.split("\n")
    assert lines[0].startswith("* Crossover at code 230")
    assert "vlock lock_source 0 0.56720" in lines
    assert "tran 1n 8.5e-06 0 2e-08" in lines
    assert "meas tran left_w avg left from=6.5e-06 to=8.5e-06" in lines
    ports = next(line for line in lines if line.startswith(".subckt leftout")).split()[2:]
    nets = next(line for line in lines if line.startswith("xleft ")).split()[1:-1]
    assert len(ports) == len(nets)
    assert dict(zip(ports, nets))["vdd"] == "vdd_left"
    assert dict(zip(ports, nets))["nch3"] == "0"
    # the bias's DPWM and ramp-reference outputs pass ammeters into the charger's nets
    assert "vidp bias_dp ib_dp 0" in lines and "vidr bias_ir ib_ir 0" in lines
    with pytest.raises(WaveError):
        crossover.leftout_deck("h", "k", "n", crossover.CHARGER.read_text(), held_text(), crossover.BOARD.read_text(),
                               128, LOCK, 20e-9, 5e-6, 8.5e-6)
    with pytest.raises(WaveError):
        crossover.leftout_deck("h", "k", "n", crossover.CHARGER.read_text().replace("xbias ", "xbiasx "), held_text(),
                               crossover.BOARD.read_text(), 128, LOCK, 20e-9, 6.5e-6, 8.5e-6)


def test_leftout_figures_known_answer():
    parts, width, _ = crossover.leftout_figures(leftout_log(), 128)
    assert parts["blocks"] == pytest.approx(LEFT, rel=1e-9)
    assert parts["input_pins"] == pytest.approx(DRIVE - SPARE, rel=1e-9)
    assert parts["bias_outputs"] == pytest.approx(OUTPUTS, rel=1e-9)
    assert parts["total"] == pytest.approx(47.2346e-6, abs=0.0001e-6)
    assert width == pytest.approx(507.6585e-9, abs=0.001e-9)

    # the input cells' part is the copy with loads less the spare copy, in either order of size
    parts, _, _ = crossover.leftout_figures(leftout_log(drive_w="drive_w = 1.0e-07", spare_w="spare_w = 3.0e-07"),
                                            128)
    assert parts["input_pins"] == pytest.approx(-2.0e-7, rel=1e-9)
    assert parts["total"] == pytest.approx(LEFT - 2.0e-7 + OUTPUTS, rel=1e-9)


def test_leftout_figures_check_the_held_state():
    # a pulse 9 LSB off the code's width, either way, fails; 7 LSB passes
    for lsb in (9, -9):
        with pytest.raises(WaveError, match="pulse"):
            crossover.leftout_figures(leftout_log(width_s=f"width_s = {(128 + lsb) / 256 * 1e-6:.6e}"), 128)
    for lsb in (7, -7):
        crossover.leftout_figures(leftout_log(width_s=f"width_s = {(128 + lsb) / 256 * 1e-6:.6e}"), 128)

    # VBP that moves by 1.2 mV over the window, either way, is not at its lock; 0.8 mV passes
    _, _, drift = crossover.leftout_figures(leftout_log(), 128)
    assert drift == pytest.approx(VBP_END - VBP_START, abs=1e-9)
    for move in (1.2e-3, -1.2e-3):
        with pytest.raises(WaveError, match="lock"):
            crossover.leftout_figures(leftout_log(vbp_end_v=f"vbp_end_v = {VBP_START + move:.7f}"), 128)
    for move in (0.8e-3, -0.8e-3):
        crossover.leftout_figures(leftout_log(vbp_end_v=f"vbp_end_v = {VBP_START + move:.7f}"), 128)


def test_leftout_figures_from_a_broken_log_fail():
    with pytest.raises(WaveError):
        crossover.leftout_figures(leftout_log(outputs_w=""), 128)
    with pytest.raises(WaveError):
        crossover.leftout_figures(leftout_log(left_w="left_w = failed"), 128)
    with pytest.raises(WaveError):
        crossover.leftout_figures(leftout_log() + "\nError: no such vector v(vbp)\n", 128)
    with pytest.raises(WaveError):
        crossover.leftout_figures("", 128)


def test_held_figures_known_answer(tmp_path):
    log = (CASES / "crossover_held.log").read_text()
    table = read_table(crossover_table(tmp_path / "crossover.txt", 1.25e-3, 30e-6))
    power, flip, vdd_held = crossover.held_figures(log, table, VDD, 10e-6)
    assert power == pytest.approx(1.25e-3, rel=1e-6)
    assert flip == pytest.approx(30e-6, abs=2e-9)
    assert vdd_held == pytest.approx(23.2488e-6, rel=1e-9)
    with pytest.raises(WaveError):
        crossover.held_figures(log.replace("vdd_power_uw", "vdd_power"), table, VDD, 10e-6)
    with pytest.raises(WaveError):
        read_table(tmp_path / "missing.txt")


def test_lock_of_each_corner():
    assert crossover.ramp_lock("tt") == pytest.approx(LOCK)
    assert crossover.ramp_lock("ff_hot") > crossover.ramp_lock("tt") > crossover.ramp_lock("ss_hot")
    with pytest.raises(WaveError):
        crossover.ramp_lock("fs_cold")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's environment with a stand-in kit, and decks that return the case logs."""
    kit = tmp_path / "pdk" / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    kit.parent.mkdir(parents=True)
    names = crossover.cell_names(crossover.CHARGER.read_text())
    kit.write_text("".join(f".subckt {name} A X\n.ends {name}\n" for name in sorted(names)))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "/h/header.spice"),
                        ("SIGNOFF_NETLIST", "/h/cells.spice"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt"),
                        ("PDK_ROOT", str(tmp_path / "pdk"))):
        monkeypatch.setenv(name, value)
    logs = {"crossover_held.sp": ((CASES / "crossover_held.log").read_text(), 140.4),
            "crossover_leftout.sp": (leftout_log(), 33.2)}

    def run(path, log, bench):
        if path.name == "crossover_held.sp":
            crossover_table(tmp_path / "crossover.txt", 1.25e-3, 30e-6)
        return logs[path.name]

    monkeypatch.setattr(crossover, "run_deck", run)
    return logs


def test_bench_prints_the_sum(bench, capsys):
    assert crossover.main(["benches/crossover.sp"]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["pin_mw"]) == pytest.approx(1.25 + 0.0472346, abs=0.00006)
    assert float(printed["pin_held_mw"]) == pytest.approx(1.25, abs=0.00006)
    assert float(printed["leftout_uw"]) == pytest.approx(47.2346, abs=0.001)
    assert float(printed["flip_us"]) == pytest.approx(30.0, abs=0.002)
    assert float(printed["cpu_s"]) == pytest.approx(174, abs=1)
    # the controller's cells are not simulated, so their figure is never printed as a number
    assert "controller_uw" not in printed


def test_bench_fails_on_a_garbled_deck(bench, capsys):
    bench["crossover_leftout.sp"] = (leftout_log(left_w="left_w = failed"), 33.2)
    assert crossover.main(["benches/crossover.sp"]) == 1
    assert "Error" in capsys.readouterr().out
