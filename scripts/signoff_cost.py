#!/usr/bin/env python3
"""CPU time of a sign-off run"""

import argparse
import collections
import os
import subprocess
import sys


# Benches that run on more than one thread. The sequencer's flow runs with NUM_CORES=2.
THREADS = {"seq_flow": 2}


def birth_time(path):
    """Creation time of a file, or None where the file system does not record it."""
    done = subprocess.run(["stat", "-c", "%W", path], capture_output=True, text=True)
    if done.returncode != 0:
        raise OSError(f"cannot stat {path}: {done.stderr.strip()}")
    value = float(done.stdout.strip())
    return value if value > 0 else None


def run_seconds(folder, log):
    """Wall time of one run, from the creation of its log to its last line, and whether the start
    had to come from the command file instead. signoff writes the command file before the run
    waits for a free core and creates the log once it has one, so the command file also counts
    the wait."""
    path = os.path.join(folder, log)
    end = os.path.getmtime(path)
    start = birth_time(path)
    if start is None or start > end:
        return max(0.0, end - os.path.getmtime(f"{path}.cmd")), True
    return end - start, False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="run folders such as build/signoff/snotrack")
    arguments = parser.parse_args(argv)
    queued = 0

    # sum every simulation under each folder, by bench
    per_bench = collections.defaultdict(lambda: [0, 0.0])
    for top in arguments.folders:
        if not os.path.isdir(top):
            print(f"no run folder {top}", file=sys.stderr)
            return 1
        for root, _, files in os.walk(top):
            # take ngspice decks and command benches, which run their own simulations or flows
            if "run.log" in files and "run.log.cmd" in files and "ngspice" in open(os.path.join(root, "run.log.cmd")).read():
                log = "run.log"
            elif "command.log" in files and "command.log.cmd" in files:
                log = "command.log"
            else:
                continue
            parts = os.path.relpath(root, top).split(os.sep)
            bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
            kind = "fault " if "fault" in root else ""
            entry = per_bench[f"{os.path.basename(top)} {kind}{bench}"]
            seconds, from_command = run_seconds(root, log)
            entry[0] += 1
            entry[1] += seconds * THREADS.get(bench, 1)
            queued += from_command
    if not per_bench:
        print("no simulation runs found", file=sys.stderr)
        return 1

    total = 0.0
    print(f"{'bench':40} {'runs':>5} {'CPU-minutes':>12} {'per run':>8}")
    for name, (count, seconds) in sorted(per_bench.items(), key=lambda item: -item[1][1]):
        print(f"{name:40} {count:5d} {seconds / 60:12.1f} {seconds / 60 / count:8.2f}")
        total += seconds
    print(f"{'all simulations':40} {'':5} {total / 60:12.1f}")
    if queued:
        print(f"note: {queued} runs timed from their command file, which includes any wait for a core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
