#!/usr/bin/env python3
"""Print the lane benches' progress while `signoff` runs them (bench code, not product IP).

signoff keeps each bench run's output in its command.log and prints it only when the run ends;
the lane's transient takes many minutes, so this watcher prints, every --every seconds, each
new progress line (lines that start with "progress:") of every command.log under the given
folder, prefixed with the run's corner folder. It reads files only, and ends when the process
--pid ends (or after --limit seconds).

    python3 bench/progress_watch.py build/signoff/rafter --pid 1234
"""
import argparse
import glob
import os
import sys
import time


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("root", help="folder whose */command.log files are watched")
    ap.add_argument("--pid", type=int, required=True, help="stop when this process ends")
    ap.add_argument("--every", type=float, default=120.0, help="seconds between looks")
    ap.add_argument("--limit", type=float, default=7200.0, help="seconds at most")
    a = ap.parse_args(argv)
    seen = {}
    t0 = time.monotonic()
    while alive(a.pid) and time.monotonic() - t0 < a.limit:
        time.sleep(a.every)
        for path in sorted(glob.glob(os.path.join(a.root, "**", "command.log"), recursive=True)):
            try:
                with open(path, errors="replace") as f:
                    lines = f.read().splitlines()
            except OSError:
                continue
            where = os.path.relpath(os.path.dirname(path), a.root)
            for line in lines[seen.get(path, 0):]:
                if line.startswith("progress:"):
                    print(f"[{where}] {line}", flush=True)
            seen[path] = len(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
