"""Training of isspeak_logic around a loopback stub in Icarus."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from reset import build, rtl_sources, simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = {
    "window": ["+mode=0"],
    "no_eye": ["+mode=1"],
    "saturated": ["+mode=2"],
    "fallback": ["+mode=3", "+settle=300"],
    "watchdog": ["+mode=0", "+watchdog=40"],
}
DEFAULTS = {0: 0, 1: 0, 2: 0x0884, 3: 2000, 4: 500, 5: 32, 6: 4, 7: 12, 8: 8, 9: 1024, 10: 4, 11: 10000,
            13: 0, 14: 0, 15: 0, 16: 0, 17: 0}
MAX_HOLD = 200
REFRESH_WORDS = 4


def parse(text):
    """Read the bench's lines into a dict; any other line fails."""
    run = {"registers": {}, "map": {}, "activity": []}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words == ["done"]:
            finished = True
        elif words[0] == "register" and len(words) == 3:
            run["registers"][int(words[1])] = int(words[2])
        elif words[0] == "map" and len(words) == 3:
            run["map"][int(words[1])] = int(words[2])
        elif words[0] == "activity" and len(words) == 4:
            run["activity"].append(tuple(int(word) for word in words[1:]))
        elif words[0] == "result":
            run["result"] = {key: int(value) for key, value in zip(words[1::2], words[2::2])}
        elif words[0] in ("status", "training_time") and len(words) == 2:
            run[words[0]] = int(words[1])
        elif words[0] == "scan_result" and len(words) == 3:
            run["run_length"], run["best_count"] = int(words[1]), int(words[2])
        elif line.startswith("cleared failed"):
            match = re.fullmatch(r"cleared failed (\d) status (\d+)", line.strip())
            assert match, f"unparsed line {line!r}"
            run["cleared"] = (int(match.group(1)), int(match.group(2)))
        else:
            raise AssertionError(f"unparsed line {line!r}")
    assert finished, "the bench did not reach its end"
    return run


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("training")
    print("building the training bench")
    executable = build(rtl_sources() + [CASES / "loopback_stub.sv", CASES / "logic_bench.sv"], "logic_bench", folder)

    def one(name):
        print(f"running {name}")
        case = folder / name
        case.mkdir()
        return name, parse(simulate(executable, case, RUNS[name]))

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, RUNS))


def test_register_defaults(runs):
    registers = runs["window"]["registers"]
    for address, value in DEFAULTS.items():
        assert registers[address] == value, f"register {address}"


def test_training_finds_the_window_centre(runs):
    run = runs["window"]
    result = run["result"]
    assert result["trained"] == 1 and result["failed"] == 0
    assert (result["order"], result["launch"], result["phase"]) == (0, 2, 6)
    assert result["tap"] == 1 and result["offset"] == 8 and result["hold"] == 0
    assert run["status"] & 0x3 == 0x1
    assert (run["run_length"], run["best_count"]) == (8, 9)
    print(f"training took {result['cycles']} cycles")
    assert 30000 < result["cycles"] < 50000
    assert abs(run["training_time"] * 64 - result["cycles"]) < 200


def test_pass_map(runs):
    found = runs["window"]["map"]
    expected = {}
    for index in range(128):
        order, launch, phase = index >> 6, (index >> 4) & 3, index & 15
        count = 0
        if order == 0:
            count = {0: 2 if phase <= 7 else 0, 1: 1, 3: 9 if phase >= 8 else 0}.get(launch, 0)
            if launch == 2:
                count = 9 if 3 <= phase <= 9 else 7 if phase == 10 else 3 if phase == 2 else 0
        expected[index] = count
    assert found == expected


def test_activity_hold_follows_idle_words(runs):
    trace = runs["window"]["activity"]
    assert len(trace) == 1069
    gate, active = 0, 0
    for row, (idle, hold, _) in enumerate(trace):
        assert hold == gate, f"activity row {row}"
        if idle:
            gate, active = 1, 0
        elif gate:
            active += 1
            if active >= REFRESH_WORDS:
                gate, active = 0, 0


def test_long_hold_requests_reacquisition(runs):
    trace = runs["window"]["activity"]
    holds = [hold for _, hold, _ in trace]
    requests = [request for _, _, request in trace]
    first_hold = holds.index(1, 50)
    first_request = requests.index(1)
    assert MAX_HOLD <= first_request - first_hold <= MAX_HOLD + 2
    # short holds never ask, and the request drops within a cycle of the release
    assert not any(requests[:first_hold + MAX_HOLD])
    release = holds.index(0, first_request)
    assert requests[release + 1:] == [0] * (len(requests) - release - 1)
    assert all(requests[first_request:release])


def test_stub_that_never_passes_fails(runs):
    run = runs["no_eye"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert (run["status"] >> 2) & 3 == 2
    assert result["hold"] == 0 and result["offset"] == 8
    assert run["cleared"][0] == 0 and run["cleared"][1] & 0xF == 0


def test_saturated_tap_one_fails_early(runs):
    run = runs["saturated"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert (run["status"] >> 2) & 3 == 1
    assert result["cycles"] < 2100


def test_saturated_tap_falls_back(runs):
    result = runs["fallback"]["result"]
    assert result["trained"] == 1 and result["tap"] == 0
    assert (result["order"], result["launch"], result["phase"]) == (0, 2, 6)


def test_watchdog_stops_training(runs):
    run = runs["watchdog"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert (run["status"] >> 2) & 3 == 3
    assert 40 * 64 <= result["cycles"] <= 40 * 64 + 100


def test_parse_fails_on_garbage():
    with pytest.raises(AssertionError):
        parse("register 1 2\nnonsense\ndone\n")
    with pytest.raises(AssertionError):
        parse("register 1 2\n")
