import os
import time

import numpy as np
import pytest

from model import bench, loops, spice
from model.spice import BlockError, environment, figures, read_wrdata
from tests.test_model_loops import parameters


def square_record(phases, period=20e-9, fall=21.2e-9, step=0.05e-9, rails=None):
    """PHI2E high for 5 ns before each fall, falls at fall + k period; rails as given."""
    time = np.arange(0, fall + period * phases + 5e-9, step)
    phase = (time - fall) % period
    inside = (time > fall - 5e-9) & (time < fall + period * phases)
    phi2e = np.where((phase >= period - 5e-9) & inside, 1.2, 0.0)
    waves = {"time": time, "phi2e": phi2e, "vdd": np.full(time.size, 1.2)}
    for name, value in (rails or {}).items():
        waves[name] = value(time)
    return waves


def flat_rails(vcp=0.95, vcm=0.25):
    return {"vrefp_c": lambda t: np.full(t.size, vcp), "vrefm_c": lambda t: np.full(t.size, vcm),
            "vrefp_d": lambda t: np.full(t.size, 0.95), "vrefm_d": lambda t: np.full(t.size, 0.25),
            "vcm": lambda t: np.full(t.size, 0.6)}


def test_record_cycles_numbers_each_phase_by_its_code():
    waves = square_record(80, rails=flat_rails())
    cycles, rails = bench.record_cycles(waves, settling=10, measured=60)
    # the first fall at 21.2 ns belongs to the code that changed at 2 ns, cycle 0
    assert cycles[0] == 10 and cycles[-1] == 69
    assert rails["vcp"] == pytest.approx(np.full(60, 0.95))


def test_record_cycles_samples_at_the_fall_not_the_rise():
    ramp = {"vrefp_c": lambda t: 0.95 + 1e3 * t, **{k: v for k, v in flat_rails().items()
                                                          if k != "vrefp_c"}}
    waves = square_record(80, rails=ramp)
    cycles, rails = bench.record_cycles(waves, settling=10, measured=60)
    # 1 mV per microsecond, read at 21.2 + 20 k ns
    expected = 0.95 + (21.2e-9 + 20e-9 * cycles) * 1e3
    assert rails["vcp"] == pytest.approx(expected, abs=2e-7)


def test_short_or_broken_records_fail():
    with pytest.raises(BlockError):
        bench.record_cycles(square_record(50, rails=flat_rails()), settling=10, measured=60)
    waves = square_record(80, rails=flat_rails())
    gap = (waves["time"] > 400e-9) & (waves["time"] < 430e-9)
    waves["phi2e"][gap] = 0.0
    with pytest.raises(BlockError):
        bench.record_cycles(waves, settling=10, measured=60)


def test_check_figures_compare_like_with_like():
    # a record whose rails the model reproduces exactly: the model starts from the record's state
    # and, with zero draw and a rail held on its trip point, stays there
    params = parameters()
    ripple = {"vrefp_c": lambda t: 0.95 + 0.03e-3 + 0.1e-3 * ((t // 20e-9) % 2),
              **{k: v for k, v in flat_rails().items() if k != "vrefp_c"}}
    waves = square_record(95, rails=ripple)
    result = bench.check_figures(params, waves)
    levels, codes = bench.clean_codes()
    cycles, rails = bench.record_cycles(waves)
    start = {key: values[0] for key, values in rails.items()}
    model = loops.simulate(params, levels[cycles], codes[cycles], start=start)
    assert result["band_model_mv"] == pytest.approx(loops.band_mv(model, 0, 60))
    assert result["band_transistor_mv"] == pytest.approx(0.1, abs=1e-6)
    assert result["first_cycle"] == bench.CHECK_SETTLING


def test_check_error_is_relative_to_the_transistor_band():
    params = parameters()
    # transistor record: VREFP_C steps 0.4 mV once; the model's own loop spans 0.1 mV
    step = {"vrefp_c": lambda t: 0.95 + np.where(t > 1100e-9, 0.4e-3, 0.0) + 0.03e-3,
            **{k: v for k, v in flat_rails().items() if k != "vrefp_c"}}
    result = bench.check_figures(params, square_record(95, rails=step))
    assert result["band_transistor_mv"] == pytest.approx(0.4, abs=1e-6)
    model = result["band_model_mv"]
    assert result["band_error_pct"] == pytest.approx(abs(model - 0.4) / 0.4 * 100, rel=1e-9)


def test_spice_readers_fail_on_garbled_input(tmp_path, monkeypatch):
    assert figures("x = 1\nband_mv = 0.75\nq_up_fc=-4.5e+00\ntext = word\n") == {
        "x": 1.0, "band_mv": 0.75, "q_up_fc": -4.5}
    path = tmp_path / "a.dat"
    path.write_text("0 1 0 2\n1e-9 1.1 1e-9 2.1\n")
    assert read_wrdata(path, ["a", "b"])["b"] == pytest.approx([2.0, 2.1])
    with pytest.raises(BlockError):
        read_wrdata(path, ["a", "b", "c"])
    path.write_text("")
    with pytest.raises(BlockError):
        read_wrdata(path, ["a"])
    path.write_text("0 x\n")
    with pytest.raises(BlockError):
        read_wrdata(path, ["a"])
    with pytest.raises(BlockError):
        read_wrdata(tmp_path / "missing.dat", ["a"])
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP"):
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    with pytest.raises(BlockError):
        environment()


def fake_blocks(monkeypatch, results, ran, waits=()):
    """Blocks that return results[name] or raise it; those in waits run until stopped."""
    def measure_block(env, name):
        ran.append(name)
        if name in waits:
            for _ in range(500):
                if spice.stopped():
                    raise BlockError(f"{name} stopped")
                time.sleep(0.01)
            raise AssertionError(f"{name} was never stopped")
        if isinstance(results[name], Exception):
            raise results[name]
        return results[name]
    monkeypatch.setattr(bench, "measure_block", measure_block)


def test_blocks_run_reservoirs_first_and_the_rest_all(monkeypatch):
    good = parameters()["packets"]["clean_p_up"]
    results = {"reservoirs": {"c": 1}, "packets": {"clean_p_up": good}, "draw": {"d": 2},
               "comparators": {"o": 3}, "noise": {"n": 4}}
    ran = []
    fake_blocks(monkeypatch, results, ran)
    got = bench.block_parameters({})
    assert ran[0] == "reservoirs"
    assert sorted(ran[1:]) == ["comparators", "draw", "noise", "packets"]
    for name, value in results.items():
        assert got[name] == value
    assert set(got["cpu_s"]) == set(bench.BLOCKS)


def test_a_refused_source_stops_the_long_blocks(monkeypatch):
    spread = {"v": [0.95], "q": [24e-15], "spread": [4e-15]}
    results = {"reservoirs": {}, "packets": {"clean_p_up": spread}, "draw": {}, "comparators": {},
               "noise": {}}
    fake_blocks(monkeypatch, results, [], waits=("draw", "comparators"))
    try:
        with pytest.raises(loops.ModelError, match="not a repeatable packet source"):
            bench.block_parameters({})
    finally:
        spice.resume()


def test_a_failed_block_stops_the_others_and_fails_the_run(monkeypatch):
    results = {"reservoirs": {}, "packets": BlockError("packets garbled"), "draw": {},
               "comparators": {}, "noise": {}}
    fake_blocks(monkeypatch, results, [], waits=("draw", "comparators"))
    try:
        with pytest.raises(BlockError, match="packets garbled"):
            bench.block_parameters({})
    finally:
        spice.resume()
    results = {"reservoirs": {}, "packets": {}, "draw": BlockError("draw stopped at 3 ns"),
               "comparators": {}, "noise": {}}
    fake_blocks(monkeypatch, results, [])
    with pytest.raises(BlockError, match="draw stopped at 3 ns"):
        bench.block_parameters({})
    spice.resume()


def fake_ngspice(tmp_path, monkeypatch, status):
    """An ngspice on PATH that spends a little CPU and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt 100000 ]; do i=$((i+1)); done\n"
                      f"exit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    spice.resume()
    (tmp_path / "h.spice").write_text("* header\n")
    return {"dir": tmp_path, "header": tmp_path / "h.spice", "netlist": tmp_path / "h.spice"}


def test_run_deck_counts_cpu_under_its_block(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, 0)
    before = spice.cpu_seconds().get("test_block", 0.0)
    spice.charge_to("test_block")
    try:
        spice.run_deck(env, "one", "title", ".control\n.endc")
    finally:
        spice.charge_to("other")
    assert spice.cpu_seconds()["test_block"] - before > 0.01
    init = (tmp_path / "model" / ".spiceinit").read_text()
    assert init.startswith("set num_threads=1") and "psp103.osdi" in init


def test_run_deck_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    env = fake_ngspice(tmp_path, monkeypatch, 3)
    with pytest.raises(BlockError, match="exited with 3"):
        spice.run_deck(env, "one", "title", ".control\n.endc")


def test_stop_all_ends_a_running_simulation(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nsleep 30\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    (tmp_path / "h.spice").write_text("* header\n")
    env = {"dir": tmp_path, "header": tmp_path / "h.spice", "netlist": tmp_path / "h.spice"}
    spice.resume()
    import threading
    timer = threading.Timer(0.5, spice.stop_all)
    began = time.monotonic()
    timer.start()
    try:
        with pytest.raises(BlockError, match="stopped"):
            spice.run_deck(env, "long", "title", ".control\n.endc")
        with pytest.raises(BlockError, match="not run"):
            spice.run_deck(env, "next", "title", ".control\n.endc")
    finally:
        timer.cancel()
        spice.resume()
    assert time.monotonic() - began < 10
