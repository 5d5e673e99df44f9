#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slots_test.py : tests of the simulator slot pool
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slots  # noqa: E402

CORES = len(os.sched_getaffinity(0))


def check(condition, message):
    if not condition:
        print(f"slots_test: FAIL {message}", file=sys.stderr)
        sys.exit(1)


def sleeper(ended):
    slots.run(["sleep", "1"], stdout=subprocess.DEVNULL)
    ended.append(1)


def main():
    with tempfile.TemporaryDirectory() as folder:
        os.environ[slots.VARIABLE] = folder

        # Twice as many runs as cores: never more than a core's worth at once
        ended = []
        running = [threading.Thread(target=sleeper, args=(ended,))
                   for _ in range(2 * CORES)]
        began = time.monotonic()
        for thread in running:
            thread.start()
        time.sleep(0.3)
        with slots._state(Path(folder)) as state:
            check(len(state["held"]) == CORES, f"{len(state['held'])} slots held, not {CORES}")

        # A critical run does not wait for a full pool
        slots.set_level(slots.CRITICAL)
        asked = time.monotonic()
        token = slots.take()
        check(time.monotonic() - asked < 0.2, "a critical run waited")
        slots.give_back(token)
        slots.set_level(slots.BLOCK)

        for thread in running:
            thread.join()
        wall = time.monotonic() - began
        check(wall >= 2.0, f"{2 * CORES} runs of 1 s ended after {wall:.2f} s")
        check(len(ended) == 2 * CORES, "a run did not end")

        # Ended runs free their slots, reaped or not
        process = slots.popen(["true"])
        time.sleep(0.3)
        with slots._state(Path(folder)) as state:
            check(not state["held"], "an ended run still holds its slot")
        process.wait()

        # A free slot goes to the most urgent level that waits
        with slots._state(Path(folder)) as state:
            state["held"] = {f"full{k}": slots._process(os.getpid()) for k in range(CORES)}
            state["waiting"]["urgent"] = slots._process(os.getpid()) + [slots.LOOP]
        with slots._state(Path(folder)) as state:
            state["held"].pop("full0")
        granted = []
        block = threading.Thread(target=lambda: granted.append(slots.take()))
        block.start()
        time.sleep(1.2)
        check(not granted, "a block run took a slot that a loop run waited for")
        with slots._state(Path(folder)) as state:
            state["waiting"].pop("urgent")
        block.join(5)
        check(len(granted) == 1, "a block run did not take the free slot")
        with slots._state(Path(folder)) as state:
            state["held"].clear()

        # A holder whose id now names another process has ended
        with slots._state(Path(folder)) as state:
            state["held"]["reused"] = [os.getpid(), 0]
        with slots._state(Path(folder)) as state:
            check("reused" not in state["held"], "a reused process id still holds a slot")

    # Without the variable nothing waits
    del os.environ[slots.VARIABLE]
    check(slots.take() is None, "a slot was taken without a pool")
    print(f"slots_test: passed ({2 * CORES} runs on {CORES} slots in {wall:.2f} s)")


if __name__ == "__main__":
    main()
