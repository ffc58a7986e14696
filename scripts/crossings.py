#!/usr/bin/env python3
"""Crossings run"""

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys

CONFIG = "build/crossings.toml"

# process, vdd, temperature, passives, input common-mode shift
CROSSINGS = {
    "fast_hot_low": ("ff", 1.08, 70, "bcs", 0.0),
    "slow_bcs": ("ss", 1.08, 70, "bcs", 0.0),
    "fast_wcs": ("ff", 1.32, 0, "wcs", 0.0),
    "slow_cold_cm_high": ("ss", 1.08, 0, "wcs", 0.1),
    "slow_cold_cm_low": ("ss", 1.08, 0, "wcs", -0.1),
    "fast_cm_high": ("ff", 1.32, 0, "bcs", 0.1),
    "fast_cm_low": ("ff", 1.32, 0, "bcs", -0.1),
}

DESCRIPTION = {
    "fast_hot_low": "ff transistors, bcs passives, 1.08 V, 70 C",
    "slow_bcs": "ss transistors against bcs passives, 1.08 V, 70 C",
    "fast_wcs": "ff transistors against wcs passives, 1.32 V, 0 C",
    "slow_cold_cm_high": "slow_cold with the input common mode at vdd/2 + 0.1 V",
    "slow_cold_cm_low": "slow_cold with the input common mode at vdd/2 - 0.1 V",
    "fast_cm_high": "fast with the input common mode at vdd/2 + 0.1 V",
    "fast_cm_low": "fast with the input common mode at vdd/2 - 0.1 V",
}

# each block's shortest bench, and sfdr
GROUPS = [
    ("corners", ["fast_hot_low", "slow_bcs", "fast_wcs"],
     ["func", "track_bw", "settle", "feedthrough", "loop", "startup", "sfdr"]),
    ("common_mode", ["slow_cold_cm_high", "slow_cold_cm_low", "fast_cm_high", "fast_cm_low"],
     ["func", "track_bw", "sfdr"]),
]

BLOCKS = {
    "func": "clock generator, switches, common-mode feedback (the whole circuit)",
    "track_bw": "sampler",
    "settle": "OTA in the hold loop",
    "feedthrough": "sampler in hold",
    "loop": "OTA and common-mode feedback stability",
    "startup": "bias and common-mode start-up",
    "sfdr": "the whole signal path",
}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def write_config():
    lines = ['include = "signoff/snotrack.toml"', ""]
    for name, (process, vdd, temp, passives, shift) in CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
        if shift:
            lines.append(f"params = {{input_cm_shift = {shift}}}")
        lines.append("")
    os.makedirs("build", exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write("\n".join(lines))


def run_group(name, corners, benches, jobs):
    out = f"build/crossings/{name}"
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", out]
    print("running:", " ".join(command), flush=True)
    with open(f"build/crossings/{name}.log", "w") as log:
        status = subprocess.call(command, stdout=log, stderr=subprocess.STDOUT)
    print(f"{name}: signoff sim exited {status}", flush=True)
    with open(f"build/crossings/{name}.status", "w") as handle:
        handle.write(f"{status}\n")
    return out, status


def read_status(name):
    with open(f"build/crossings/{name}.status") as handle:
        return int(handle.read())


def read_rows(out):
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return list(csv.DictReader(handle))


def read_verdicts(log):
    """signoff's verdict on each row over the group's corners, from its 'row NAME, STATUS: ...' lines."""
    verdicts = {}
    pattern = re.compile(r"^row (\w+), ([^:]+): (.*)$")
    with open(log) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                limit = re.search(r"\((at (?:most|least) [^)]*)\)", match.group(3))
                detail = match.group(3).split(", ngspice:")[0].split("; see ")[0]
                verdicts[match.group(1)] = (match.group(2), limit.group(1) if limit else "", detail)
    return verdicts


def read_figures(out, bench, corner):
    """Every 'name = value' line that the bench and its post script printed at one corner."""
    folder = os.path.join(out, "spec", bench, corner)
    if not os.path.isfile(os.path.join(folder, "run.log")):
        return None
    figures = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match and match.group(1).endswith(("_dbc", "_db", "_mhz", "_ns", "_pct", "_mv", "_deg", "_uv")):
                    figures[match.group(1)] = match.group(2)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--report-only", action="store_true", help="write the document from the last run")
    parser.add_argument("--group", choices=[name for name, _, _ in GROUPS], help="run this group alone and report the others from their last run")
    arguments = parser.parse_args()

    write_config()
    os.makedirs("build/crossings", exist_ok=True)
    failed = False
    sections = []
    for name, corners, benches in GROUPS:
        if arguments.report_only or (arguments.group and arguments.group != name):
            out, status = f"build/crossings/{name}", read_status(name)
        else:
            out, status = run_group(name, corners, benches, arguments.jobs)
        rows = read_rows(out)
        if rows is None:
            print(f"{name}: no values.csv, see build/crossings/{name}.log", file=sys.stderr)
            failed = True
            sections.append((name, corners, benches, status, [], {}, {}))
            continue
        statuses = read_verdicts(f"build/crossings/{name}.log")
        figures = {(bench, corner): read_figures(out, bench, corner) for bench in benches for corner in corners}
        sections.append((name, corners, benches, status, rows, statuses, figures))

    write_doc(arguments.doc, sections)
    print(f"wrote {arguments.doc}")
    return 1 if failed else 0


def write_doc(path, sections):
    today = datetime.date.today().isoformat()
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (scripts/crossings.py) on " + today + ". Do not edit by hand.",
        "",
        "Each block's shortest bench, and sfdr, ran once at corners that the specification's ranges allow "
        "but that CI does not run, on the circuit that signoff/snotrack.toml simulates: the sampler core "
        "from its extracted layout and the other blocks from their schematics with estimated wire loads. "
        "signoff calls such a row met or missed on the schematic, because not every block is extracted. "
        "The configuration build/crossings.toml includes signoff/snotrack.toml and adds these corners:",
        "",
        "| Corner | Conditions |",
        "|---|---|",
    ]
    for name, description in DESCRIPTION.items():
        lines.append(f"| {name} | {description} |")
    lines += ["", "| Bench | Block it exercises |", "|---|---|"]
    for bench, block in BLOCKS.items():
        lines.append(f"| {bench} | {block} |")

    for name, corners, benches, status, rows, statuses, figures in sections:
        lines += ["", f"## {name.replace('_', ' ').capitalize()}", ""]
        lines.append(f"`signoff sim build/crossings.toml {' '.join(benches)} --corner {','.join(corners)}` "
                     f"exited {status}.")
        if not rows:
            lines += ["", "No figures were read: the run left no values.csv."]
            continue
        lines += ["", "| Row | Limit | " + " | ".join(corners) + " | signoff's verdict on the worst |",
                  "|---|---|" + "---|" * len(corners) + "---|"]
        table = {}
        for row in rows:
            table.setdefault(row["row"], {})[row["where"]] = row
        for row_name in statuses:
            table.setdefault(row_name, {})

        # keep rows run at their own conditions (an `at` of the row) for a table of their own
        own = {name: values for name, values in table.items()
               if values and not any(corner in values for corner in corners)}
        for row_name, values in table.items():
            if row_name in own:
                continue
            verdict, limit = statuses.get(row_name, ("no verdict printed", "", ""))[:2]
            if not values and verdict.startswith("not measured"):
                verdict = "not measured, " + statuses[row_name][2]
            cells = []
            for corner in corners:
                value = values.get(corner)
                cells.append(f"{value['value']} {value['unit']}" if value else "no value")
            lines.append(f"| {row_name} | {limit} | " + " | ".join(cells) + f" | {verdict} |")
        if own:
            lines += ["", "Rows that set conditions of their own ran at each corner with those conditions:", "",
                      "| Row | Limit | Corner and conditions | Value | signoff's verdict on the worst |", "|---|---|---|---|---|"]
            for row_name, values in own.items():
                verdict, limit = statuses.get(row_name, ("no verdict printed", "", ""))[:2]
                for where, value in values.items():
                    lines.append(f"| {row_name} | {limit} | {where} | {value['value']} {value['unit']} | {verdict} |")
        lines += ["", "Figures printed by each bench:", "", "| Bench | Corner | Figures |", "|---|---|---|"]
        for bench in benches:
            for corner in corners:
                found = figures.get((bench, corner))
                text = "no run log" if found is None else ", ".join(f"{k} {v}" for k, v in found.items())
                lines.append(f"| {bench} | {corner} | {text} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
