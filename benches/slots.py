# ----------------------------------------------------------------------------
# slots.py : simulator processes shared by the benches of one run
# ----------------------------------------------------------------------------
"""At most one simulator process a core across the benches of one run.

`make check` names an empty folder in GONDO_SLOTS, and every bench takes a
slot there for each simulator it runs, the fault runs' copies too. Without
the variable (a bench run by hand or by signoff sim) nothing waits.

A slot is held by the simulator's process id and frees itself when that
process ends, so a bench that starts several runs side by side never holds
a slot while it waits for another. The tt loop's live run and its stage set
CI's time, so they take their slots without waiting. A free slot goes to
the most urgent level that waits: the loops at ss and ff, then the benches
whose runs follow one another for longest, then the rest.
"""

import contextlib
import fcntl
import itertools
import json
import os
import subprocess
import threading
import time
from pathlib import Path

CRITICAL, LOOP, LONG, BLOCK = 0, 1, 2, 3
POLL_SECONDS = 0.5
VARIABLE = "GONDO_SLOTS"

level = BLOCK
_tokens = itertools.count()


def set_level(value):
    global level
    level = value


def _process(pid):
    """A process as its id and start time, so that a reused id is a new
    process; None once it has ended. A zombie that its parent has not reaped
    yet has ended."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    if fields[0] in ("Z", "X"):
        return None
    return [pid, int(fields[19])]


@contextlib.contextmanager
def _state(folder):
    """The pool's table under its lock, with ended holders dropped."""
    with open(folder / "lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        path = folder / "state.json"
        state = json.loads(path.read_text()) if path.exists() else {"held": {}, "waiting": {}}
        before = json.dumps(state, sort_keys=True)
        for table in state.values():
            for token, holder in list(table.items()):
                if _process(holder[0]) != holder[:2]:
                    del table[token]
        yield state
        if json.dumps(state, sort_keys=True) != before:
            part = path.with_suffix(f".{os.getpid()}")
            part.write_text(json.dumps(state))
            os.replace(part, path)


def _folder():
    folder = os.environ.get(VARIABLE)
    return Path(folder) if folder else None


def take():
    """Waits for a slot and holds it for this process; its token, or None
    without a pool."""
    folder = _folder()
    if folder is None:
        return None
    count = len(os.sched_getaffinity(0))
    token = f"{os.getpid()}.{threading.get_ident()}.{next(_tokens)}"
    while True:
        with _state(folder) as state:
            held, waiting = state["held"], state["waiting"]
            ahead = any(entry[2] < level for entry in waiting.values())
            if level == CRITICAL or (len(held) < count and not ahead):
                waiting.pop(token, None)
                held[token] = _process(os.getpid())
                return token
            waiting[token] = _process(os.getpid()) + [level]
        time.sleep(POLL_SECONDS)


def hand_over(token, pid):
    """The slot is held by the simulator's process from now on."""
    if token is None:
        return
    holder = _process(pid)
    with _state(_folder()) as state:
        if holder is None:
            state["held"].pop(token, None)
        else:
            state["held"][token] = holder


def give_back(token):
    if token is None:
        return
    with _state(_folder()) as state:
        state["held"].pop(token, None)


def popen(argv, **options):
    """subprocess.Popen of a simulator in a slot, which frees itself when the
    process ends."""
    token = take()
    try:
        process = subprocess.Popen(argv, **options)
    except BaseException:
        give_back(token)
        raise
    hand_over(token, process.pid)
    return process


def run(argv, capture_output=False, text=None, **options):
    """subprocess.run of a simulator in a slot."""
    if capture_output:
        options.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    with popen(argv, text=text, **options) as process:
        stdout, stderr = process.communicate()
    return subprocess.CompletedProcess(argv, process.returncode, stdout, stderr)

