"""ngspice runs."""

import os
import re
import subprocess
import time
from pathlib import Path

# Lines of an ngspice log that void a run. ngspice can abort on a small time step and still exit 0,
# so the log is read as well as the exit code.
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid|^Undefined parameter|Unable to open|"
                     r"^Too (few|many) parameters|could not find|unknown subckt", re.M | re.I)


def start(folder, name, text):
    """Write a deck into folder/name and start ngspice on it; return (run folder, process)."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return run, process


def failures(text):
    """Return the log lines that void a run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


class Log(str):
    """A run's log text, with the run's own CPU time in cpu_s."""

    cpu_s = 0.0


def wait(process, block=True):
    """Reap a process; return its exit code and the CPU-seconds it and its children used, or None
    when block is false and the process is still running."""
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def finish(run, process, reaped=None):
    """Wait for a run and return its log; raise on a non-zero exit or any failure line. reaped holds
    the exit code and CPU-seconds of a run that wait() has already reaped."""
    code, cpu = reaped if reaped is not None else wait(process)
    log = Path(run) / "run.log"
    text = Log(log.read_text(errors="replace") if log.is_file() else "")
    text.cpu_s = cpu
    bad = failures(text)
    if code != 0 or bad:
        raise RuntimeError(f"{Path(run).name}: exit {code}, {bad[:5]}")
    return text


def run(folder, name, text):
    """Run one deck to its end and return its log, with run_all's rerun of a KLU deck that found no
    operating point."""
    return run_all(folder, {name: text}, workers=1)[name]


# KLU's factorisation found no initial operating point in a few mismatch draws that the default solver
# solves, so a deck that asked for KLU and failed there runs once more without it.
KLU = ".options klu"
NO_OPERATING_POINT = "operating point could not be simulated"


def without_klu(text, error):
    """Return the text of a deck's rerun on the default solver, or None if the failure was not KLU's
    initial operating point."""
    if KLU not in text or NO_OPERATING_POINT not in str(error):
        return None
    return text.replace(KLU, "* KLU found no operating point for this deck")


def keep_klu_run(run):
    """Rename a failed KLU run's deck and log, so that its rerun writes its files in the same folder,
    where the bench reads them."""
    for name in ("deck.sp", "run.log"):
        path = Path(run) / name
        if path.is_file():
            path.rename(path.with_name(path.stem + "_klu" + path.suffix))


# The sign-off starts every bench of a run at once and counts one core for each, so a bench keeps one
# ngspice run going unless ISSPEAK_WORKERS grants more, as for a single bench run by hand. Late in a
# run most benches have ended, so without ISSPEAK_WORKERS a bench adds one more run while the load
# average leaves a core idle. The load average lags the runs just started by about a minute, so that is
# first judged SPARE_AFTER seconds after the bench started.
SHARE = "ISSPEAK_WORKERS"
SPARE_AFTER = 120.0
STARTED = time.monotonic()


def bench_share():
    """Return how many ngspice runs a bench may keep going at once."""
    text = os.environ.get(SHARE, "1")
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{SHARE}={text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"{SHARE}={count}: at least one run is needed")
    return count


def spare_core():
    """Return whether the machine has had a core idle over the last minute, judged only once the bench
    has run SPARE_AFTER seconds."""
    if time.monotonic() - STARTED < SPARE_AFTER:
        return False
    return os.getloadavg()[0] <= (os.cpu_count() or 1) - 1


def run_all(folder, decks, workers=None):
    """Run named decks, at most workers at a time, and return their logs by name. A deck whose KLU
    run found no initial operating point is rerun on the default solver in its own folder, with
    the KLU run's deck and log kept under _klu names, and the rerun's log carries the CPU of both.
    Without workers the bench's share applies (bench_share()), with one run more while a core is
    spare unless ISSPEAK_WORKERS is set."""
    fixed = workers is not None or SHARE in os.environ
    workers = workers or bench_share()
    pending = [(name, text, False) for name, text in decks.items()]
    running, logs, spent = [], {}, {}
    while pending or running:
        while pending and (len(running) < workers or (not fixed and len(running) == workers and spare_core())):
            name, text, rerun = pending.pop(0)
            running.append((name, text, rerun, *start(folder, name, text)))

        # collect whichever run ends first, so a long run does not idle the other worker
        ended = [(item, reaped) for item in running if (reaped := wait(item[4], block=False)) is not None]
        if not ended:
            time.sleep(0.2)
            continue
        for item, reaped in ended:
            running.remove(item)
            name, text, rerun, run_folder, process = item
            try:
                logs[name] = finish(run_folder, process, reaped)
            except RuntimeError as error:
                plain = None if rerun else without_klu(text, error)
                if plain is None:
                    raise
                keep_klu_run(run_folder)
                spent[name] = reaped[1]
                pending.insert(0, (name, plain, True))
                continue
            logs[name].cpu_s += spent.get(name, 0.0)
    return logs


def figures(text, names):
    """Read 'name = number' lines of a log; raise on a missing, repeated or non-finite figure."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} values in the log")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name}: unparsed value {found[0]!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{name}: {value}")
        values[name] = value
    return values
