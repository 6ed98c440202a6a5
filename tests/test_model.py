"""Tests of the model runner's parsers and measures."""

import importlib.util
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isspeak import deck, model, parameters, wave

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameter_values(table_end=0.2):
    """A complete parameter set with round numbers."""
    values = {}
    for name, (count, _, _) in parameters.NAMES.items():
        values[name] = [0.0] * count if count > 1 else 0.0
    values.update(ui_s=UI, step_s=UI / 8, pad_one_v=0.7, pad_zero_v=0.5, corr_gain=0.1, corr_limit_v=0.4,
                  ref_v=[0.6 + (4 * code - 30) * 1e-3 for code in range(16)],
                  input_in_v=list(np.linspace(-table_end, table_end, parameters.TABLE_POINTS)))
    return values


def fake_harness(folder, lines, code=0):
    """An executable that prints the given lines and exits with code."""
    path = Path(folder) / "harness.sh"
    text = "\n".join(f"echo '{line}'" for line in lines)
    path.write_text(f"#!/bin/sh\n{text}\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_figures_reads_every_line():
    print("figures: known lines")
    text = "chain_delay_s = 2.5e-11\nmodel: progress\ntap = 2\nsettle_time_us = 0.4370\n"
    assert model.figures(text) == {"chain_delay_s": 2.5e-11, "tap": 2.0, "settle_time_us": 0.437}


@pytest.mark.parametrize("text", ["tap = 2\ntap = 3\n", "tap = two\n", "settle_time_us = nan\n", "tap = \n"])
def test_figures_refuses_garbled_lines(text):
    print(f"figures: garbled {text!r}")
    with pytest.raises(ValueError):
        model.figures(text)


def test_require_names_the_missing_figure():
    print("require: missing figure")
    with pytest.raises(ValueError, match="settle_time_us"):
        model.require({"tap": 1.0}, ["tap", "settle_time_us"])


def test_failures_catch_assertions():
    print("failures: assertion and fatal lines")
    text = "tap = 1\n[42] %Fatal: lane_model.sv:88: Assertion failed in model\n%Error: stop\n"
    assert len(model.failures(text)) == 2
    assert model.failures("tap = 1\nharness: done\n") == []


def test_eyes_of_a_known_dump(tmp_path):
    print("eyes: NRZ of +-0.2 V at the sampler and +-0.05 V at tap 1, two UI late")
    start = 1e-9
    time = np.arange(0, start + (len(deck.VICTIM) + 12) * UI, UI / 8)
    bits = np.array(deck.VICTIM)
    index = np.clip(np.floor((time - start - 2 * UI) / UI).astype(int), 0, len(bits) - 1)
    level = np.where(bits[index] == 1, 1.0, -1.0)
    path = tmp_path / "dump.txt"
    wave.write_table(path, {"time": time, "tap1": 0.05 * level, "sampler": 0.2 * level})
    sampler, tap1 = model.eyes(path, deck.VICTIM, start, UI)
    assert sampler["height"] == pytest.approx(0.4, rel=1e-3)
    assert tap1["height"] == pytest.approx(0.1, rel=1e-3)
    assert sampler["centre"] / UI == pytest.approx(2.5, abs=0.1)


def test_eyes_refuse_a_garbled_dump(tmp_path):
    print("eyes: garbled and missing dumps")
    path = tmp_path / "dump.txt"
    path.write_text("time tap1 sampler\n0 0.1 0.2\n1e-12 0.1 oops\n")
    with pytest.raises(ValueError):
        model.eyes(path, deck.VICTIM, 0.0, UI)
    with pytest.raises(ValueError):
        model.eyes(tmp_path / "absent.txt", deck.VICTIM, 0.0, UI)


def test_run_harness_reads_figures_and_cpu(tmp_path):
    print("run_harness: a clean run")
    params = tmp_path / "params.txt"
    parameters.write(params, parameter_values())
    executable = fake_harness(tmp_path, ["tap = 1", "trained = 1", "harness: done"])
    values = model.run_harness(executable, params, tmp_path, "clean", "train")
    assert values["tap"] == 1 and values["trained"] == 1 and values["cpu_s"] >= 0


@pytest.mark.parametrize("lines, code", [
    (["tap = 1", "harness: done"], 1),
    (["tap = 1"], 0),
    (["[0] %Fatal: model: parameter ui_s[0] missing", "harness: done"], 0),
    (["tap = one", "harness: done"], 0),
])
def test_run_harness_fails_on_a_bad_run(tmp_path, lines, code):
    print(f"run_harness: bad run {lines} exit {code}")
    params = tmp_path / "params.txt"
    parameters.write(params, parameter_values())
    executable = fake_harness(tmp_path, lines, code)
    with pytest.raises((RuntimeError, ValueError)):
        model.run_harness(executable, params, tmp_path, "bad", "train")


def test_run_harness_refuses_a_missing_parameter_file(tmp_path):
    print("run_harness: missing parameter file")
    executable = fake_harness(tmp_path, ["harness: done"])
    with pytest.raises(ValueError):
        model.run_harness(executable, tmp_path / "absent.txt", tmp_path, "bad", "train")


def test_train_fails_when_training_fails(tmp_path):
    print("train: a harness that reports a failed training")
    params = tmp_path / "params.txt"
    parameters.write(params, parameter_values())
    lines = ["trained = 0", "failed = 1", "tap = 1", "launch_code = 1", "phase_code = 8", "slip = 14",
             "offset_code = 8", "harness: done"]
    with pytest.raises(RuntimeError, match="training failed"):
        model.train(fake_harness(tmp_path, lines), params, tmp_path)


def test_pattern_file_holds_the_lane_bits(tmp_path):
    print("pattern: three lines of the lane's bits")
    path = tmp_path / "pattern.txt"
    model.write_pattern(path)
    lines = path.read_text().split()
    assert lines == ["".join(map(str, bits)) for bits in (deck.VICTIM, deck.AGGRESSOR_1, deck.AGGRESSOR_2)]


def test_offset_beyond_reach():
    print("logic bench: offset beyond the correction's reach, both signs")
    bench = logic_bench()
    # reach 40 mV, ladder 32 mV from code 8 to code 0, half swing 100 mV: 40 + 32 + 100
    assert bench.beyond_reach_mv(parameter_values(table_end=0.3)) == pytest.approx(172.0)
    assert bench.beyond_reach_mv(parameter_values(table_end=0.3), -1) == pytest.approx(-172.0)
    assert bench.beyond_reach_mv(parameter_values(table_end=0.3), 1, 0.5) == pytest.approx(122.0)
    values = parameter_values(table_end=0.3)
    values["corr_gain"] = -0.1
    assert bench.beyond_reach_mv(values) == pytest.approx(172.0)

    # the table holds 150 mV beyond either level: enough for 122 mV, not for 172 mV
    assert bench.beyond_reach_mv(parameter_values(table_end=0.25), -1, 0.5) == pytest.approx(-122.0)
    for sign in (1, -1):
        with pytest.raises(ValueError):
            bench.beyond_reach_mv(parameter_values(table_end=0.25), sign)

    # a crosstalk pulse that rises 20 mV in two bits of the same phase takes 40 mV of the room above
    # pad_one, and one that falls 20 mV in one bit takes 20 mV of the room below pad_zero
    values = parameter_values(table_end=0.3)
    values["pulse_aggressor1_v"] = [0.02 if k in (3, 11) else -0.02 if k == 5 else 0.0
                                    for k in range(parameters.RESPONSE_STEPS)]
    assert bench.crosstalk_peak_v(values) == pytest.approx(0.04)
    assert bench.crosstalk_peak_v(values, -1) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        bench.beyond_reach_mv(values)
    assert bench.beyond_reach_mv(values, -1) == pytest.approx(-172.0)


def test_clean_names_every_model_range():
    print("logic bench: model range counters")
    bench = logic_bench()
    assert bench.clean({"input_range_errors": 0, "pad_range_errors": 0, "correction_clip_steps": 0}) == []
    assert len(bench.clean({"input_range_errors": 3, "pad_range_errors": 0, "correction_clip_steps": 5})) == 2
    assert len(bench.clean({})) == 3


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-v"]))


def settle_dumps(tmp_path, tau, final, wander=0.0, points=4000, step=1e-9):
    """Write a stepped and an unstepped correction dump that differ by an exponential step."""
    time = np.arange(1, points + 1) * step
    common = wander * np.sin(2 * np.pi * time / 317e-9)
    stepped = common + final * (1 - np.exp(-time / tau))
    paths = []
    for name, values in (("stepped", stepped), ("unstepped", common)):
        path = tmp_path / f"{name}.txt"
        wave.write_table(path, {"time": time, "correction": values})
        paths.append(path)
    return paths


def test_settle_known_answer(tmp_path):
    print("settle: an exponential of 150 ns to -9.5 mV settles within 1 mV at tau ln 9.5")
    stepped, unstepped = settle_dumps(tmp_path, 150e-9, -9.5e-3, wander=1.5e-3)
    settled, tau = model.settle(stepped, unstepped)
    assert settled == pytest.approx(150e-9 * np.log(9.5), abs=2e-9)
    assert tau == pytest.approx(150e-9, abs=2e-9)


def test_settle_twice_the_time_constant(tmp_path):
    print("settle: twice the time constant, twice the settle time")
    one = model.settle(*settle_dumps(tmp_path, 100e-9, 9.5e-3))[0]
    two = model.settle(*settle_dumps(tmp_path, 200e-9, 9.5e-3))[0]
    assert two == pytest.approx(2 * one, rel=0.02)


def test_settle_refuses_a_step_of_the_wrong_size(tmp_path):
    print("settle: a correction that moved 2 mV for a 10 mV step fails")
    with pytest.raises(ValueError, match="moved"):
        model.settle(*settle_dumps(tmp_path, 100e-9, 2e-3))


def test_settle_refuses_an_unsettled_dump(tmp_path):
    print("settle: a 2 us time constant in a 4 us dump is not settled")
    with pytest.raises(ValueError):
        model.settle(*settle_dumps(tmp_path, 2e-6, 9.5e-3))


def test_settle_missing_and_garbled_dumps(tmp_path):
    print("settle: a missing or garbled dump fails")
    stepped, unstepped = settle_dumps(tmp_path, 100e-9, 9.5e-3)
    with pytest.raises(ValueError):
        model.settle(stepped, tmp_path / "absent.txt")
    unstepped.write_text("time correction\n1e-9 zero\n2e-9 0\n3e-9 0\n")
    with pytest.raises(ValueError):
        model.settle(stepped, unstepped)



@pytest.mark.parametrize("lines, match", [
    (["trained = 1", "tap = 1", "settle_held_cycles = 0", "settle_run_hold_fraction = 0"], "not at tap 4"),
    (["trained = 0", "tap = 4", "settle_held_cycles = 0", "settle_run_hold_fraction = 0"], "not at tap 4"),
    (["trained = 1", "tap = 4", "settle_held_cycles = 12", "settle_run_hold_fraction = 0"], "held the loop"),
    (["trained = 1", "settle_held_cycles = 0", "settle_run_hold_fraction = 0"], "missing"),
    (["trained = 1", "tap = 4", "settle_held_cycles = 0"], "missing"),
])
def test_settle_small_refuses_a_wrong_run(tmp_path, lines, match):
    print(f"settle_small: {lines}")
    params = tmp_path / "params.txt"
    parameters.write(params, parameter_values())
    with pytest.raises((RuntimeError, ValueError), match=match):
        model.settle_small(fake_harness(tmp_path, lines + ["harness: done"]), params, tmp_path, 0.03)


def test_settle_small_reads_a_small_step(tmp_path):
    print("settle_small: an exponential of 600 ns to 0.475 mV settles within 0.05 mV at tau ln 9.5")
    params = tmp_path / "params.txt"
    parameters.write(params, parameter_values())
    stepped, unstepped = settle_dumps(tmp_path, 600e-9, 0.475e-3, wander=0.025e-3)
    folder = tmp_path / "run"
    folder.mkdir()
    # the harness writes its own dumps, so the fake one copies the prepared ones into place
    script = tmp_path / "harness.sh"
    script.write_text(f"#!/bin/sh\ncase \"$*\" in *settle_step_mv=0) cp {unstepped} {folder}/settle_none.txt ;;\n"
                      f"*) cp {stepped} {folder}/settle_step.txt ;; esac\n"
                      "echo 'trained = 1'\necho 'tap = 4'\necho 'settle_held_cycles = 0'\n"
                      "echo 'settle_run_hold_fraction = 0.25'\necho 'harness: done'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    result = model.settle_small(script, params, folder, 0.03)
    # the tail's mean still lies 1 uV short of the final level, which moves the band's edge by about 11 ns
    assert result["settle_time_us"] == pytest.approx(0.6 * np.log(9.5), abs=0.015)
    assert result["loop_tau_s"] == pytest.approx(600e-9, abs=3e-9)
    assert result["tap"] == 4 and result["run_hold_fraction"] == 0.25


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_loop_agreement_known_answer():
    print("model run 120 ns against transistors 100 ns reads +20%; parts of 80 ns -20%; parts' errors in their signs")
    values = {"loop_tau_tap1_s": 80e-9,
              "transistor_loop": {"tau_s": 100e-9, "rate_per_s": -4e7, "lever": 0.25, "null_v": 0.028,
                                  "amplifier_lever": 0.5, "detector_lever": 0.5, "parts_rate_per_s": -2e7,
                                  "parts_lever": 0.3, "parts_amplifier_lever": 0.4, "parts_detector_lever": 0.75}}
    figures = model_bench().loop_agreement({"tap": 1, "loop_tau_s": 120e-9}, values)
    assert figures["loop_tau_error_pct"] == pytest.approx(20)
    assert figures["loop_tau_model_ns"] == pytest.approx(120)
    assert figures["loop_tau_parts_error_pct"] == pytest.approx(-20)
    assert figures["loop_rate_error_pct"] == pytest.approx(-50)
    assert figures["loop_lever_error_pct"] == pytest.approx(20)
    assert figures["loop_amplifier_lever_error_pct"] == pytest.approx(-20)
    assert figures["loop_detector_lever_error_pct"] == pytest.approx(50)
    assert model_bench().loop_agreement({"tap": 1, "loop_tau_s": 80e-9}, values)["loop_tau_error_pct"] == \
        pytest.approx(-20)


def test_loop_agreement_refuses_another_tap():
    print("a model trained at tap 4 has no transistor loop to compare with")
    with pytest.raises(RuntimeError, match="tap 4"):
        model_bench().loop_agreement({"tap": 4, "loop_tau_s": 1e-7}, {"transistor_loop": {}})


def activity_bench(folder):
    """Build the activity hold's bench on synthetic bits in Verilator and return the executable."""
    sources = [ROOT / "model" / "model_parameters.sv", ROOT / "model" / "activity_hold.sv",
               ROOT / "tests" / "cases" / "activity_hold_bench.sv"]
    print("building the activity hold's bench")
    build = subprocess.run(["verilator", "--binary", "--assert", "-Wno-fatal", "--top-module", "activity_hold_bench",
                            "--Mdir", str(Path(folder) / "obj"), "-o", "bench", *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    return Path(folder) / "obj" / "bench"


def activity_params(folder, latency_ps=700.0, release_ps=1500.0):
    params = Path(folder) / f"params_{latency_ps:g}_{release_ps:g}.txt"
    values = parameter_values()
    values.update(activity_latency_ps=latency_ps, activity_release_ps=release_ps)
    parameters.write(params, values)
    return params


def activity_cases(executable, params):
    """Run the bench on a parameter set and return {case: figures}; raise on a failed run or a garbled line."""
    run = subprocess.run([str(executable), f"+params={params}"], capture_output=True, text=True)
    if run.returncode != 0 or "done" not in run.stdout.split():
        raise RuntimeError(f"activity bench failed: {run.stdout[-1000:]}{run.stderr[-1000:]}")
    cases = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] == "case":
            if len(words) != 8 or words[2::2] != ["rise_ps", "fall_ps", "held_steps"]:
                raise ValueError(f"unparsed line {line!r}")
            cases[words[1]] = {"rise_ps": float(words[3]), "fall_ps": float(words[5]), "held_steps": int(words[7])}
    return cases


@pytest.fixture(scope="module")
def activity_executable(tmp_path_factory):
    return activity_bench(tmp_path_factory.mktemp("activity"))


def test_activity_hold_on_synthetic_bits(activity_executable, tmp_path):
    print("activity hold: a 12-bit idle rises at the latency and falls at the release, a run of 7 never holds")
    cases = activity_cases(activity_executable, activity_params(tmp_path))
    step = UI / 8 * 1e12
    # the idle's first bit at bit 32 is the last transition, the data's first zero at bit 44 the first after
    idle = cases["idle12"]
    print(f"idle of 12 bits: rise {idle['rise_ps']:.1f} ps, fall {idle['fall_ps']:.1f} ps")
    assert 32 * 62.5 + 700 <= idle["rise_ps"] < 32 * 62.5 + 700 + step
    assert 44 * 62.5 + 1500 <= idle["fall_ps"] < 44 * 62.5 + 1500 + step
    for name in ("idle11", "run7", "disabled"):
        assert cases[name]["rise_ps"] < 0 and cases[name]["held_steps"] == 0, name


def test_activity_hold_keeps_latency_and_release_apart(activity_executable, tmp_path):
    print("activity hold: latency and release swapped, then both halved, move the edges accordingly")
    step = UI / 8 * 1e12
    assert activity_cases(activity_executable, activity_params(tmp_path, 1500.0, 700.0))["idle12"]["rise_ps"] < 0
    idle = activity_cases(activity_executable, activity_params(tmp_path, 350.0, 750.0))["idle12"]
    assert 32 * 62.5 + 350 <= idle["rise_ps"] < 32 * 62.5 + 350 + step
    assert 44 * 62.5 + 750 <= idle["fall_ps"] < 44 * 62.5 + 750 + step


def test_activity_hold_refuses_a_missing_parameter(activity_executable, tmp_path):
    print("activity hold: a parameter set without the release stops the bench")
    params = activity_params(tmp_path)
    params.write_text("".join(line + "\n" for line in params.read_text().splitlines()
                              if not line.startswith("activity_release_ps")))
    with pytest.raises(RuntimeError, match="activity_release_ps"):
        activity_cases(activity_executable, params)
