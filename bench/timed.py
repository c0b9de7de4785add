"""Runs one bench command and prints its wall time and CPU time after it (bench code).

    python3 bench/timed.py COMMAND [ARG...]

signoff/rafter.toml starts every command bench through this script, so that each bench run's
command.log (signoff keeps one a run: a bench at one corner or setting, a fault's bench too)
ends with

    bench_wall_s = ...      the command's wall time
    bench_cpu_s = ...       user + system time of the command and every process it waited for
                            (os.wait4's rusage: ngspice, Verilator, Yosys and OpenROAD under
                            it), from: what it counted

which .ci/run reads back to print each bench's CPU beside its wall time (signoff's report.json
gives a check's seconds, not each bench run's). The command's output, exit status and signals
pass through unchanged: a bench that fails still fails, and its times are printed before the
exit. It uses the standard library alone (the flow's bench runs with the system's python3).
"""
import os
import signal
import subprocess
import sys
import time


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: timed.py COMMAND [ARG...]", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    try:
        proc = subprocess.Popen(argv)
    except OSError as e:
        print(f"error: timed.py: {argv[0]} did not start: {e}", file=sys.stderr)
        return 127
    # a signal to this script (signoff's time-out kills the whole group) reaches the bench too
    for sig in (signal.SIGTERM, signal.SIGINT):
        signal.signal(sig, lambda s, _f: proc.send_signal(s))
    while True:
        try:
            _pid, status, ru = os.wait4(proc.pid, 0)
            break
        except InterruptedError:
            continue
    wall = time.monotonic() - t0
    sys.stdout.flush()
    print(f"bench_wall_s = {wall:.1f}")
    print(f"bench_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"from: bench/timed.py: wall time of `{' '.join(argv)}`, and its user "
          f"{ru.ru_utime:.1f} s + system {ru.ru_stime:.1f} s with every process it waited for "
          f"(os.wait4)", flush=True)
    code = os.waitstatus_to_exitcode(status)
    return 128 - code if code < 0 else code


if __name__ == "__main__":
    sys.exit(main())
