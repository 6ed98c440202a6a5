"""Training of isspeak_logic around a loopback stub in Icarus."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from isspeak import alignment  # noqa: E402
from isspeak.model import logic_sources  # noqa: E402
from reset import build, simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = {
    "window": ["+mode=0", "+debug=38"],
    "no_eye": ["+mode=1"],
    "saturated": ["+mode=2"],
    "fallback": ["+mode=3", "+settle=300", "+planted=15", "+debug=3"],
    "watchdog": ["+mode=0", "+watchdog=40"],
    "late_slip": ["+mode=0", "+planted=1", "+debug=20"],
    "no_alignment": ["+mode=4", "+planted=5", "+debug=12"],
    "min_opening": ["+mode=0", "+min_opening=8"],
    "small_eye": ["+mode=0", "+min_opening=10"],
    "dead_zero": ["+mode=0", "+dead=0"],
    "dead_one": ["+mode=0", "+dead=1"],
    "flicker": ["+mode=0", "+flicker=1", "+watchdog=200"],
    "glitch": ["+mode=0", "+glitch=20"],
}
DEFAULTS = {0: 0, 1: 0, 2: 0x0884, 3: 5000, 4: 500, 5: 32, 6: 4, 7: 12, 8: 8, 9: 1024, 10: 8, 11: 10000,
            13: 0, 14: 0, 15: 0, 16: 0, 17: 1, 18: 24, 19: 64, 20: 800, 21: 16, 22: 32, 23: 4}
SETTLE = 5000
FRAMING_WORD = 0xED14
MAX_HOLD = 200
REFRESH_WORDS = 8
RESETTLE_WORDS = 50
REASONS = {"saturated": 1, "no eye": 2, "watchdog": 3, "no signal": 4, "no alignment": 5}


def parse(text):
    """Read the bench's lines into a dict; any other line fails."""
    run = {"registers": {}, "words": [], "activity": [], "run_hold": [], "status_run_hold": []}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words == ["done"]:
            finished = True
        elif words[0] == "register" and len(words) == 3:
            run["registers"][int(words[1])] = int(words[2])
        elif words[0] == "words" and len(words) == 3:
            run["words"].append((int(words[1]), int(words[2])))
        elif words[0] == "activity" and len(words) == 4:
            run["activity"].append(tuple(int(word) for word in words[1:]))
        elif words[0] == "run_hold" and len(words) == 5:
            run["run_hold"].append(tuple(int(word) for word in words[1:]))
        elif words[0] == "status_run_hold" and len(words) == 2:
            run["status_run_hold"].append(int(words[1]))
        elif words[:2] == ["enable", "rise"] and len(words) == 7 and words[3::2] == ["tap", "drops"]:
            run["enable"] = {"rise": int(words[2]), "tap": int(words[4]), "drops": int(words[6])}
        elif words[:2] == ["restart", "enable"] and len(words) == 3:
            run["restart_enable"] = int(words[2])
        elif words[0] == "result":
            run["result"] = {key: int(value) for key, value in zip(words[1::2], words[2::2])}
        elif words[0] in ("status", "training_time", "debug_count") and len(words) == 2:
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
    executable = build(logic_sources() + [CASES / "loopback_stub.sv", CASES / "logic_bench.sv"], "logic_bench", folder)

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


def reason(run):
    """Failure reason from the status register."""
    return (run["status"] >> 2) & 7


def test_training_finds_the_window_centre(runs):
    run = runs["window"]
    result = run["result"]
    assert result["trained"] == 1 and result["failed"] == 0
    assert (result["launch"], result["phase"]) == (2, 6)
    assert result["tap"] == 1 and result["offset"] == 8 and result["hold"] == 0
    assert run["status"] & 0x3 == 0x1
    assert (run["run_length"], run["best_count"]) == (9, 9)
    print(f"training took {result['cycles']} cycles")
    assert 2 * SETTLE + 36000 < result["cycles"] < 2 * SETTLE + 44000
    assert abs(run["training_time"] * 64 - result["cycles"]) < 200


def test_debug_point_counts(runs):
    # launch 2 phase 6 passes codes 4 to 12, launch 0 phase 3 codes 7 and 8, launch 1 phase 4 code 8,
    # launch 0 phase 12 codes 11 to 15
    assert runs["window"]["debug_count"] == 9
    assert runs["fallback"]["debug_count"] == 2
    assert runs["late_slip"]["debug_count"] == 1
    assert runs["no_alignment"]["debug_count"] == 5
    assert runs["no_eye"]["debug_count"] == 0


def test_minimum_opening_picks_the_run(runs):
    # at 8 codes only launch 2's phases 3 to 9 and launch 3's phases 8 to 15 qualify, and the longer wins
    run = runs["min_opening"]
    assert run["result"]["trained"] == 1
    assert (run["result"]["launch"], run["result"]["phase"]) == (3, 11)
    assert (run["run_length"], run["best_count"]) == (8, 9)


def test_eye_below_the_minimum_opening_fails(runs):
    run = runs["small_eye"]
    assert run["result"]["failed"] == 1 and run["result"]["trained"] == 0
    assert reason(run) == REASONS["no eye"]
    assert (run["run_length"], run["best_count"]) == (0, 9)


@pytest.mark.parametrize("name, planted, slip", [("window", 0, 0), ("fallback", 15, 1), ("late_slip", 1, 15)])
def test_word_alignment_finds_the_slip(runs, name, planted, slip):
    run = runs[name]
    assert run["result"]["trained"] == 1
    assert run["result"]["slip"] == slip, f"planted {planted}"
    sent, received = zip(*run["words"])
    lag, errors, compared = alignment.word_shift(list(sent), list(received), range(0, 8))
    print(f"{name}: slip {slip}, words {lag} behind, {errors} of {compared} bits wrong")
    assert lag is not None and errors == 0


def test_framing_word_rotations_are_distinct():
    rotations = {((FRAMING_WORD >> r) | (FRAMING_WORD << (16 - r))) & 0xFFFF for r in range(16)}
    assert len(rotations) == 16 and not rotations & {0x0000, 0xFFFF}


def test_unaligned_words_fail(runs):
    run = runs["no_alignment"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert reason(run) == REASONS["no alignment"]
    assert result["hold"] == 0


def activity_reference(idles, max_hold=MAX_HOLD, refresh=REFRESH_WORDS, resettle=RESETTLE_WORDS, run_holds=None,
                       start=(0, 0)):
    """Hold and request of every row, from the idle column, as the sequencer should set them.

    Each row shows the state before its own word is taken. The hold rises after an idle word or a word
    under run_hold (as the sequencer takes it) and falls after refresh words with neither; a hold longer
    than max_hold raises the request, which falls after resettle busy words in a row with no hold, any
    idle or held word restarting that count. start gives the hold and the request before the first row.
    """
    gate, request = start
    active = held = count = 0
    run_holds = run_holds or [0] * len(idles)
    rows = []
    for idle, run_hold in zip(idles, run_holds):
        rows.append((gate, request))
        next_gate, next_active = gate, active
        if idle or run_hold:
            next_gate, next_active = 1, 0
        elif gate:
            next_gate, next_active = (0, 0) if active + 1 >= refresh else (1, active + 1)
        next_held, next_request, next_count = held, request, count
        if not gate:
            next_held = 0
        else:
            next_held = min(held + 1, 0xFFFF)
            if held >= max_hold:
                next_request = 1
        if gate or idle or run_hold:
            next_count = 0
        elif request:
            next_request, next_count = (0, 0) if count + 1 >= resettle else (request, count + 1)
        gate, active, held, request, count = next_gate, next_active, next_held, next_request, next_count
    return rows


def test_activity_reference_known_answer():
    print("activity reference: a long hold, a gap inside the re-settling, then enough data")
    idles = [0] * 5 + [1] * 12 + [0] * 6 + [1] + [0] * 12
    rows = activity_reference(idles, max_hold=8, refresh=2, resettle=5)
    holds = [hold for hold, _ in rows]
    requests = [request for _, request in rows]
    assert holds == [0] * 6 + [1] * 13 + [0] * 5 + [1] * 2 + [0] * 10
    # raised 9 rows into the hold, kept through the gap, dropped 5 unheld words after the last release
    assert requests == [0] * 15 + [1] * 16 + [0] * 5


def test_activity_hold_follows_idle_words(runs):
    trace = runs["window"]["activity"]
    assert len(trace) == 1161
    expected = activity_reference([idle for idle, _, _ in trace])
    for row, ((_, hold, request), (gate, asked)) in enumerate(zip(trace, expected)):
        assert (hold, request) == (gate, asked), f"activity row {row}"


def test_long_hold_requests_reacquisition(runs):
    trace = runs["window"]["activity"]
    holds = [hold for _, hold, _ in trace]
    requests = [request for _, _, request in trace]
    first_hold = holds.index(1, 50)
    first_request = requests.index(1)
    assert MAX_HOLD <= first_request - first_hold <= MAX_HOLD + 2
    # short holds never ask, and the request outlasts the release and the gap after it
    assert not any(requests[:first_hold + MAX_HOLD])
    last_hold = len(holds) - 1 - holds[::-1].index(1)
    drop = requests.index(0, first_request)
    assert drop - last_hold - 1 == RESETTLE_WORDS
    assert all(requests[first_request:drop]) and not any(requests[drop:])


def test_activity_reference_restarts_on_run_hold():
    print("activity reference: a run_hold word inside the re-settling holds the loop and restarts the count")
    idles = [0] * 3 + [1] * 10 + [0] * 20
    plain = activity_reference(idles, max_hold=4, refresh=2, resettle=5)
    held = activity_reference(idles, max_hold=4, refresh=2, resettle=5, run_holds=[0] * 17 + [1] + [0] * 15)
    assert [request for _, request in plain].index(0, 10) == 20
    assert [request for _, request in held].index(0, 10) == 25
    assert [hold for hold, _ in held] == [hold for hold, _ in plain][:18] + [1, 1] + [0] * 13


def test_enable_rises_when_training_ends(runs):
    # low through the settle on tap 1 and every later step, high from the cycle that shows trained
    for name in ("window", "fallback", "glitch"):
        enable, result = runs[name]["enable"], runs[name]["result"]
        print(f"{name}: enable rose {enable['rise']} cycles after the start, trained after {result['cycles']}")
        assert result["trained"] == 1 and enable["rise"] == result["cycles"] and enable["drops"] == 0
        assert enable["rise"] > 2 * SETTLE if name != "fallback" else enable["rise"] > 4 * 300
    assert runs["window"]["restart_enable"] == 0


def test_enable_stays_low_when_training_fails(runs):
    # a dead line is judged with the hold disabled, and the watchdog and tap 1 saturated stop training first
    for name in ("dead_zero", "dead_one", "watchdog", "saturated"):
        assert runs[name]["enable"]["rise"] == -1, name


def test_run_hold_word_restarts_the_reacquire_count(runs):
    trace = runs["window"]["run_hold"]
    assert len(trace) == 411
    idles = [idle for idle, _, _, _ in trace]
    # the synchronizer's two flip-flops put each run_hold word one row after an idle word's
    taken = [0] + [level for _, level, _, _ in trace[:-1]]
    expected = activity_reference(idles, run_holds=taken, start=trace[0][2:])
    for row, ((_, _, hold, request), (gate, asked)) in enumerate(zip(trace, expected)):
        assert (hold, request) == (gate, asked), f"run_hold row {row}"
    requests = [request for _, _, _, request in trace]
    holds = [hold for _, _, hold, _ in trace]
    drop = requests.index(0, requests.index(1))
    pulse = [level for _, level, _, _ in trace].index(1)
    print(f"request dropped {drop - pulse} rows after the run_hold word")
    # the word under run_hold holds the loop for the refresh words and restarts the count after them
    assert holds[pulse + 2:pulse + 2 + REFRESH_WORDS] == [1] * REFRESH_WORDS and holds[pulse + 1] == 0
    assert drop - pulse == 2 + REFRESH_WORDS + RESETTLE_WORDS
    without = activity_reference(idles, start=trace[0][2:])
    assert [request for _, request in without].index(0, drop - 60) < drop


def test_run_hold_status_bit(runs):
    high, low = runs["window"]["status_run_hold"]
    # bit 9 follows run_hold through the synchronizer, bit 10 is the enable
    assert (high >> 9) & 1 == 1 and (low >> 9) & 1 == 0
    assert (high >> 10) & 1 == 1 and (low >> 10) & 1 == 1
    assert high & 0x1FF == low & 0x1FF


def test_stub_that_never_passes_fails(runs):
    run = runs["no_eye"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert reason(run) == REASONS["no eye"]
    assert result["hold"] == 0 and result["offset"] == 8
    assert run["cleared"][0] == 0 and run["cleared"][1] & 0x1F == 0


def test_saturated_tap_one_fails_early(runs):
    run = runs["saturated"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert reason(run) == REASONS["saturated"]
    assert SETTLE < result["cycles"] < SETTLE + 100


def test_saturated_tap_falls_back(runs):
    result = runs["fallback"]["result"]
    assert result["trained"] == 1 and result["tap"] == 0
    assert (result["launch"], result["phase"], result["slip"]) == (2, 6, 1)


def test_watchdog_stops_training(runs):
    run = runs["watchdog"]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert reason(run) == REASONS["watchdog"]
    assert 40 * 64 <= result["cycles"] <= 40 * 64 + 100


@pytest.mark.parametrize("name", ["dead_zero", "dead_one"])
def test_dead_line_fails_with_no_signal(runs, name):
    run = runs[name]
    result = run["result"]
    assert result["failed"] == 1 and result["trained"] == 0
    assert reason(run) == REASONS["no signal"]
    # judged on the tap that training keeps (tap 2 in this mode), after both settles and one window of 32 words
    assert result["tap"] == 1
    assert 2 * SETTLE + 64 < result["cycles"] < 2 * SETTLE + 200


def test_flickering_saturation_is_never_read(runs):
    run = runs["flicker"]
    result = run["result"]
    assert result["failed"] == 1 and reason(run) == REASONS["watchdog"]
    assert 200 * 64 <= result["cycles"] <= 200 * 64 + 100


def test_saturation_glitches_are_passed_over(runs):
    result = runs["glitch"]["result"]
    assert result["trained"] == 1 and result["tap"] == 1
    assert (result["launch"], result["phase"]) == (2, 6)


def test_parse_fails_on_garbage():
    with pytest.raises(AssertionError):
        parse("register 1 2\nnonsense\ndone\n")
    with pytest.raises(AssertionError):
        parse("register 1 2\n")
