import json
import threading
import time

import pytest

from krinor import fit


def corner(tmp_path, body="M1 d g s b nmos w=1u\n"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* typical\n.param vdd=1.2\n")
    netlist.write_text(f"* The cells of bench model\n.subckt kr_x d g s b\n{body}.ends\n")
    return header, netlist


def counting():
    calls = []

    def sample(folder, header, netlist, vdd, minutes, step=1):
        calls.append(folder)
        time.sleep(0.2)
        return {"step_s": 2.5e-11 * step, "taps": [1, 2], "cpu_s": 61.5}
    return sample, calls


def test_a_fit_runs_once_for_every_bench(tmp_path):
    header, netlist = corner(tmp_path)
    sample, calls = counting()
    first = fit.shared(tmp_path / "fits", sample, tmp_path / "model", header, netlist, 1.2, 10, step=2)
    second = fit.shared(tmp_path / "fits", sample, tmp_path / "loop", header, netlist, 1.2, 99, step=2)
    assert len(calls) == 1
    assert first == {"step_s": 5e-11, "taps": [1, 2], "cpu_s": 61.5}
    assert second["step_s"] == first["step_s"] and second["taps"] == [1, 2]
    assert second["cpu_s"] == 0.0
    assert second["shared_from"] == str((tmp_path / "model").resolve())
    assert (tmp_path / "loop" / "shared_sample.txt").read_text().strip() == second["shared_from"]


def test_benches_that_ask_at_once_wait_for_one_run(tmp_path):
    header, netlist = corner(tmp_path)
    sample, calls = counting()
    results = []
    threads = [threading.Thread(target=lambda name=name: results.append(
        fit.shared(tmp_path / "fits", sample, tmp_path / name, header, netlist, 1.2, 10))) for name in ("a", "b", "c")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(result["cpu_s"] for result in results) == [0.0, 0.0, 61.5]


def test_what_changes_the_fit_runs_it_again(tmp_path):
    header, netlist = corner(tmp_path)
    sample, calls = counting()
    fit.shared(tmp_path / "fits", sample, tmp_path / "a", header, netlist, 1.2, 10)
    # the bench's name in the netlist's comment line is no change
    netlist.write_text(netlist.read_text().replace("bench model", "bench loop"))
    fit.shared(tmp_path / "fits", sample, tmp_path / "b", header, netlist, 1.2, 10)
    assert len(calls) == 1
    for change in (lambda: fit.shared(tmp_path / "fits", sample, tmp_path / "c", header, netlist, 1.2, 10, step=3),
                   lambda: fit.shared(tmp_path / "fits", sample, tmp_path / "d", header, netlist, 1.08, 10)):
        change()
    netlist.write_text(netlist.read_text().replace("w=1u", "w=2u"))
    fit.shared(tmp_path / "fits", sample, tmp_path / "e", header, netlist, 1.2, 10)
    header.write_text(header.read_text().replace("typical", "slow").replace("1.2", "1.08"))
    fit.shared(tmp_path / "fits", sample, tmp_path / "f", header, netlist, 1.2, 10)
    assert len(calls) == 5


def test_without_a_cache_every_call_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fit.bench_cache() is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fit.bench_cache() == fit.ROOT / "build" / "fits"
    header, netlist = corner(tmp_path)
    sample, calls = counting()
    fit.shared(None, sample, tmp_path / "a", header, netlist, 1.2, 10)
    fit.shared(None, sample, tmp_path / "b", header, netlist, 1.2, 10)
    assert len(calls) == 2


def test_a_failed_fit_is_not_kept_and_a_garbled_one_fails(tmp_path):
    header, netlist = corner(tmp_path)

    def broken(folder, header, netlist, vdd, minutes):
        raise fit.FitError("no operating point")
    with pytest.raises(fit.FitError):
        fit.shared(tmp_path / "fits", broken, tmp_path / "a", header, netlist, 1.2, 10)
    assert not list((tmp_path / "fits").glob("*.json"))

    sample, calls = counting()
    fit.shared(tmp_path / "fits", sample, tmp_path / "a", header, netlist, 1.2, 10)
    (entry,) = (tmp_path / "fits").glob("sample_*.json")
    entry.write_text(json.dumps({"result": {"step_s": 1}})[:-3])
    with pytest.raises(fit.FitError):
        fit.shared(tmp_path / "fits", sample, tmp_path / "b", header, netlist, 1.2, 10)
    with pytest.raises(FileNotFoundError):
        fit.shared(tmp_path / "fits", sample, tmp_path / "c", tmp_path / "no_header.spice", netlist, 1.2, 10)
