import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402

HEADER = """* ss_cold fsel=1.0
.param MC_MM_SWITCH=0
.include /kit/models.spice
.temp -20
.param vdd=1.62
.param vpwr=3.0
.param fsel=1.0
"""

DECK = """loop: a stand-in
.param vpwr=3.6 fsel=0 part=0
.include $ROOT/benches/channel.inc
.control
tran 0.5n 1u
.endc
.end
"""


def test_render_puts_the_corner_and_part_after_the_deck_defaults():
    parameters = loop.header_parameters(HEADER)
    text = loop.render(DECK, "/run/header.spice", "/run/cells.spice", parameters, 1)
    lines = text.splitlines()
    assert lines[0] == "loop: a stand-in"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    # the harness is written in place, with the logic's path resolved
    assert not any(line.startswith(".include") and "channel.inc" in line for line in lines)
    assert any("d_cosim" in line and f'"{loop.ROOT}/build/logic/' in line for line in lines)
    # the corner's values and the part follow the deck's own .param line and precede .end
    default = lines.index(".param vpwr=3.6 fsel=0 part=0")
    assert lines[-5:] == [".param vdd=1.62", ".param vpwr=3.0", ".param fsel=1.0", ".param part=1", ".end"]
    assert default < len(lines) - 5
    assert "$ROOT" not in text


def test_render_needs_an_end_its_includes_and_the_header_a_supply():
    with pytest.raises(loop.BenchError):
        loop.render(DECK.replace(".end\n", ""), "h", "n", [".param vpwr=3"], 0)
    with pytest.raises(loop.BenchError):
        loop.render(DECK.replace("channel.inc", "nothing.inc"), "h", "n", [".param vpwr=3"], 0)
    with pytest.raises(loop.BenchError):
        loop.header_parameters(HEADER.replace(".param vpwr=3.0\n", ""))


def test_sample_is_read_from_the_header():
    assert not loop.is_sample(HEADER)
    assert loop.is_sample(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    with pytest.raises(loop.BenchError):
        loop.is_sample(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))


def test_failed_simulation_raises(tmp_path, monkeypatch):
    def fake(command, cwd, capture_output, text, env):
        return subprocess.CompletedProcess(command, 1, stdout="Error: no such node\n", stderr="")
    monkeypatch.setattr(loop.subprocess, "run", fake)
    with pytest.raises(loop.BenchError):
        loop.simulate(tmp_path / "edges", "deck\n.end\n")
    assert (tmp_path / "edges" / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_error_in_the_log_raises_even_with_a_waveform(tmp_path, monkeypatch):
    def fake(command, cwd, capture_output, text, env):
        (Path(cwd) / "wave.raw").write_text("x")
        return subprocess.CompletedProcess(command, 0, stdout="doAnalyses: TRAN:  Timestep too small\n", stderr="")
    monkeypatch.setattr(loop.subprocess, "run", fake)
    with pytest.raises(loop.BenchError):
        loop.simulate(tmp_path / "windows", "deck\n.end\n")


def runs_recorded(tmp_path, monkeypatch, header):
    (tmp_path / "header.spice").write_text(header)
    simulated = []

    def fake_simulate(folder, deck):
        simulated.append((folder.name, deck.splitlines()[-2]))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(f"Total analysis time (seconds) = {10 if folder.name == 'windows' else 5}\n")

    monkeypatch.setattr(loop, "simulate", fake_simulate)
    monkeypatch.setattr(loop.post, "loop_windows", lambda folder, vpwr, fsel: {"gain_err_pct": [0.1], "cpu_s_per_cycle": [2.0]})
    monkeypatch.setattr(loop.post, "loop_edges", lambda folder, vpwr, fsel: {"dt_rise_ns": [40.0, 50.0]})
    figures = loop.run(tmp_path, str(tmp_path / "header.spice"), "cells.spice", 3.0, 1)
    return simulated, figures


def test_nominal_run_has_both_parts_and_their_cpu(tmp_path, monkeypatch):
    simulated, figures = runs_recorded(tmp_path, monkeypatch, HEADER)
    assert simulated == [("windows", ".param part=0"), ("edges", ".param part=1")]
    assert figures["dt_rise_ns"] == [40.0, 50.0] and figures["gain_err_pct"] == [0.1]
    # 10 s and 5 s of analysis against 2 s a cycle for the windows alone
    assert figures["cpu_s_per_cycle"] == pytest.approx([3.0])


def test_sample_runs_the_windows_alone(tmp_path, monkeypatch):
    simulated, figures = runs_recorded(tmp_path, monkeypatch, HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    assert simulated == [("windows", ".param part=0")]
    assert "dt_rise_ns" not in figures
    assert figures["cpu_s_per_cycle"] == pytest.approx([2.0])
