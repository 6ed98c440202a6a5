"""Characterisation shared between benches."""

import fcntl
import hashlib
import resource
import shutil
from pathlib import Path

from . import parameters

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "characterised"


def input_key(header, netlist, root=ROOT):
    """Hash of everything a characterisation reads: the corner, the cells, the parents and the code."""
    digest = hashlib.sha256()
    files = [Path(header), Path(netlist), *sorted((root / "hierarchy").glob("*.sp")),
             *sorted((root / "isspeak").glob("*.py"))]
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:24]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterised(header, netlist, folder, characterise, say=print, store=STORE):
    """Characterise into folder, or copy the folder of an earlier run of the same inputs.

    The lane and model benches run at the same corner side by side. The first to take the lock
    characterises and files its folder under the inputs' key, and the other waits and copies it.
    A folder is filed only once complete, so a run that was stopped leaves nothing behind. Return
    the values read back from folder/params.txt and the CPU seconds of the run that made them.
    """
    folder, store = Path(folder), Path(store)
    key = input_key(header, netlist)
    filed = store / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (filed / "params.txt").is_file():
            say(f"characterisation of these inputs taken from {filed}")
            shutil.copytree(filed, folder, dirs_exist_ok=True)
        else:
            before = child_cpu_seconds()
            characterise(header, netlist, folder, say=say)
            (folder / "cpu_s.txt").write_text(f"{child_cpu_seconds() - before:.1f}\n")
            partial = store / f"{key}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            shutil.copytree(folder, partial)
            shutil.rmtree(filed, ignore_errors=True)
            partial.rename(filed)
    return parameters.read(folder / "params.txt"), float((folder / "cpu_s.txt").read_text())
