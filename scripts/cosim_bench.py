#!/usr/bin/env python3
"""Phase detector bench with the logic in Icarus"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from model_bench import SPICE_ERROR, BenchError, Corner, compose  # noqa: E402

PHASE_BITS = 18
LOGIC_SOURCES = ["rtl/snotrack_phase.sv", "benches/snotrack_phase_probe.sv"]
LOGIC_NAME = "snotrack_phase_probe"
RESULT = re.compile(r"^phase_result = (\S+) at (\S+) ns$")
DEAD_LOGIC = "mismatched XSPICE/co-simulator input counts"


def say(text):
    print(f"cosim: {text}", flush=True)


def read_results(text):
    """Every result that the logic printed, as (code, time in s). A garbled result line fails."""
    results = []
    for line in text.splitlines():
        if DEAD_LOGIC in line:
            raise BenchError(f"the logic did not load: {line.strip()}")
        if not line.startswith("phase_result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise BenchError(f"unreadable result line: {line.strip()}")
        try:
            code, time_ns = int(match[1]), float(match[2])
        except ValueError:
            raise BenchError(f"unreadable result line: {line.strip()}") from None
        if not 0 <= code < 2 ** PHASE_BITS:
            raise BenchError(f"result {code} outside {PHASE_BITS} bits")
        results.append((code, time_ns * 1e-9))
    return results


def phase_degrees(code):
    return code * 360.0 / 2 ** PHASE_BITS


def phase_error(measured, expected):
    """measured - expected in degrees, wrapped into [-180, 180)."""
    return (measured - expected + 180.0) % 360.0 - 180.0


def build_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / LOGIC_NAME)] + [str(ROOT / source) for source in LOGIC_SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")


def parse_case(words):
    name, *settings = words
    params = []
    for setting in settings:
        key, _, value = setting.partition("=")
        if not key or not value:
            raise BenchError(f"case {name}: '{setting}' is not NAME=VALUE")
        params.append((key, value))
    return name, params


def start_case(corner, name, lines):
    """Write one case's deck beside its logic and start ngspice on it."""
    folder = corner.folder / name
    build_logic(folder)
    (folder / f"{name}.sp").write_text("\n".join(lines + [".end", ""]))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_case(corner, name, process, log, deadline):
    """Wait for one case, and return its log and CPU seconds. An error, a non-zero exit or the
    deadline fails."""
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            log.close()
            raise BenchError(f"case {name} did not finish in time; see {corner.folder / name / name}.log")
        time.sleep(1)
    log.close()
    code = os.waitstatus_to_exitcode(status)
    text = (corner.folder / name / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if code != 0 or errors:
        raise BenchError(f"case {name} failed (exit {code}): {errors[0] if errors else 'no message'}; "
                         f"see {corner.folder / name / name}.log")
    return text, usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a deck of the phase detector with its logic and print the phase error")
    parser.add_argument("deck", help="deck in benches/")
    parser.add_argument("--phase-deg", type=float, required=True, help="phase of b against a that the deck applies")
    parser.add_argument("--case", nargs="+", action="append", required=True, metavar="NAME [PARAM=VALUE ...]",
                        help="one run with these deck parameters")
    parser.add_argument("--minutes", type=float, default=20, help="time-out of one run")
    args = parser.parse_args(argv)

    results = {}
    running = {}
    try:
        corner = Corner()
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, deck {args.deck}, phase {args.phase_deg} degrees")
        errors = []
        cases = [parse_case(words) for words in args.case]
        if len({name for name, _ in cases}) != len(cases):
            raise BenchError("two cases share a name")

        # start every case at once, one ngspice each
        for name, params in cases:
            say(f"case {name}: {' '.join(f'{key}={value}' for key, value in params) or 'deck defaults'}")
            lines = compose(corner, args.deck, [("phase_deg", args.phase_deg)] + params)
            running[name] = start_case(corner, name, lines)
        deadline = time.monotonic() + args.minutes * 60

        for name, _ in cases:
            text, cpu = finish_case(corner, name, *running[name], deadline)
            say(f"case {name}: ran in {cpu:.1f} CPU-s")

            # take the first result
            found = read_results(text)
            if not found:
                raise BenchError(f"case {name}: the logic gave no result; see {corner.folder / name / name}.log")
            code, when = found[0]
            measured = phase_degrees(code)
            error = phase_error(measured, args.phase_deg)
            say(f"case {name}: {measured:.4f} degrees at {when * 1e6:.3f} us, error {error:+.4f} degrees")
            errors.append(abs(error))
            results[f"phase_{name}_deg"] = measured
            results[f"phase_error_{name}_deg"] = abs(error)
            results[f"result_{name}_us"] = when * 1e6
            results[f"cpu_{name}_s"] = cpu
        results["phase_error_deg"] = max(errors)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"cosim: failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        # stop any case still running after a failure
        for process, log in running.values():
            try:
                if process.poll() is None:
                    process.kill()
                    process.wait()
            except ChildProcessError:
                pass
            log.close()

    if broken := [name for name, value in results.items() if not math.isfinite(value)]:
        print(f"cosim: failed: {', '.join(broken)} not finite", file=sys.stderr, flush=True)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
