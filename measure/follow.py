"""Follow a bench's progress"""

import os
import sys
import time

from measure.ngspice import stat_fields

POLL_S = 1.0
LOG_NAME = "command.log"


def running(pid):
    """True while process pid exists and is not a zombie."""
    try:
        return stat_fields(pid)[0] != "Z"
    except (OSError, IndexError):
        return False


def logs(root):
    """Every command log under root, in path order."""
    found = []
    for folder, _, files in os.walk(root):
        if LOG_NAME in files:
            found.append(os.path.join(folder, LOG_NAME))
    return sorted(found)


def new_lines(root, offsets):
    """Whole lines added to each command log under root since the offsets, which it moves on."""
    lines = []
    for path in logs(root):
        with open(path, "rb") as handle:
            handle.seek(offsets.get(path, 0))
            chunk = handle.read()
        complete = chunk[:chunk.rfind(b"\n") + 1]
        offsets[path] = offsets.get(path, 0) + len(complete)
        lines += complete.decode("utf-8", errors="replace").splitlines()
    return lines


def follow(root, alive, out=sys.stdout, poll_s=POLL_S):
    """Print the lines of every command log under root as they arrive, until alive() turns false."""
    offsets = {}
    while True:
        still = alive()
        for line in new_lines(root, offsets):
            print(line, file=out, flush=True)
        if not still:
            return
        time.sleep(poll_s)


def main(argv):
    if len(argv) != 2 or not argv[1].isdigit():
        print("usage: python3 -m measure.follow FOLDER PID", file=sys.stderr)
        return 2
    root, pid = argv[0], int(argv[1])
    print(f"following the bench logs under {root}", flush=True)
    follow(root, lambda: running(pid))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
