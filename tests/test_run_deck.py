import os

import pytest

from nilpace import simulate
from nilpace.waveform import MeasurementError


def fake_runs(monkeypatch, failures):
    decks = []

    def ngspice(corner, name, deck):
        decks.append(deck)
        if failures:
            text = failures.pop(0)
            lost = simulate.OPERATING_POINT_LOST.search(text)
            raise (simulate.OperatingPointLost if lost else MeasurementError)(text)
        return "log"

    monkeypatch.setattr(simulate, "ngspice", ngspice)
    return decks


def test_lost_operating_point_runs_again_with_the_shunt(monkeypatch):
    decks = fake_runs(monkeypatch, ["ngspice failed on r.sp (exit 1):\nTRAN:  Timestep too small; "
                                    "initial timepoint: trouble with xbandgap.xq1"])
    assert simulate.run_deck(None, "r", "Title\nv1 a 0 1\n.end\n") == "log"
    assert len(decks) == 2
    assert decks[1].splitlines()[:3] == ["Title", simulate.SHUNT, "v1 a 0 1"]
    assert simulate.SHUNT not in decks[0]


def test_other_failures_are_not_run_again(monkeypatch):
    decks = fake_runs(monkeypatch, ["ngspice failed on r.sp (exit 1):\nError: no such vector ckp"])
    with pytest.raises(MeasurementError, match="no such vector"):
        simulate.run_deck(None, "r", "Title\n.end\n")
    assert len(decks) == 1


def test_third_try_with_klu(monkeypatch):
    lost = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, [lost, lost])
    assert simulate.run_deck(None, "r", "Title\nv1 a 0 1\n.end\n") == "log"
    assert len(decks) == 3
    assert decks[2].splitlines()[:4] == ["Title", simulate.SHUNT, simulate.SOLVER, "v1 a 0 1"]
    assert simulate.SOLVER not in decks[1]


def test_fourth_try_adds_the_resistor_shunt(monkeypatch):
    lost = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, [lost, lost, lost])
    assert simulate.run_deck(None, "r", "Title\nv1 a 0 1\n.end\n") == "log"
    assert len(decks) == 4
    assert decks[3].splitlines()[:5] == ["Title", simulate.RESISTOR_SHUNT, simulate.SHUNT, simulate.SOLVER,
                                         "v1 a 0 1"]
    assert not any(simulate.RESISTOR_SHUNT in deck for deck in decks[:3])


def test_every_try_lost_fails(monkeypatch):
    lost = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, [lost, lost, lost, lost])
    with pytest.raises(MeasurementError, match="operating point"):
        simulate.run_deck(None, "r", "Title\n.end\n")
    assert len(decks) == 4


def test_noise_deck_never_runs_with_klu(monkeypatch):
    lost = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, [lost, lost, lost])
    with pytest.raises(MeasurementError, match="operating point"):
        simulate.run_deck(None, "r", "Title\n.control\nnoise v(a) vin dec 5 1k 1g\n.endc\n.end\n")
    assert len(decks) == 3
    assert not any(simulate.SOLVER in deck for deck in decks)
    assert decks[2].splitlines()[:3] == ["Title", simulate.RESISTOR_SHUNT, simulate.SHUNT]


def test_ngspice_tells_a_lost_operating_point_apart(tmp_path, monkeypatch):
    # a stand-in ngspice that fails as the real one does at fast, with the reason on stderr
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nif grep -q Lost \"$2\"; then\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xq1' >&2\n"
                    "else\necho 'Error: no such vector ckp' >&2\nfi\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    corner = simulate.Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.5, 1.2, 32)
    with pytest.raises(simulate.OperatingPointLost, match="initial timepoint: trouble"):
        simulate.ngspice(corner, "lost", "Lost point\n.end\n")
    with pytest.raises(MeasurementError, match="no such vector") as failure:
        simulate.ngspice(corner, "other", "Other failure\n.end\n")
    assert not isinstance(failure.value, simulate.OperatingPointLost)
