# ----------------------------------------------------------------------------
# lane.py    Runs a command once a kit DRC lane is free
# ----------------------------------------------------------------------------
import fcntl
import os
import sys
import time
from pathlib import Path

POLL = 1.0


def take(folder, count):
    """The number and locked descriptor of the first free lane, waiting until one is free."""
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(count):
            lock = os.open(folder / f"{number}.lock", os.O_RDWR | os.O_CREAT, 0o644)
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return number, lock
            except BlockingIOError:
                os.close(lock)
        time.sleep(POLL)


def main(argv):
    if len(argv) < 3 or not argv[1].isdigit() or int(argv[1]) < 1:
        print("usage: lane.py FOLDER COUNT COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    folder, count, command = Path(argv[0]), int(argv[1]), argv[2:]

    start = time.monotonic()
    try:
        number, lock = take(folder, count)
    except OSError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    waited = time.monotonic() - start
    if waited >= POLL:
        print(f"lane: waited {waited:.0f} s for lane {number} of {folder}", file=sys.stderr, flush=True)

    # The lock stays with the command, which holds it until it exits.
    os.set_inheritable(lock, True)
    try:
        os.execvp(command[0], command)
    except OSError as error:
        print(f"lane: {command[0]}: {error}", file=sys.stderr)
        return 127


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
