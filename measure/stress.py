#!/usr/bin/env python3
"""Device stress from a transient"""

import argparse
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    pass


GROUND = {"0", "gnd"}
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
MOS_MODEL = re.compile(r"(nmos|pmos)", re.IGNORECASE)
JUNCTION = re.compile(r"(?<![\w.])(as|ad|ps|pd)\s*=\s*(\S+)", re.IGNORECASE)


def read_raw(path):
    """Read the first plot of an ngspice raw file, binary or ASCII, real values only."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no raw file {path}")
    with open(path, "rb") as handle:
        content = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends before the data")
        line = content[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise MeasurementError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("flags", "").lower():
        raise MeasurementError(f"{path}: complex data is not a transient")
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} announced")

    if kind == "binary":
        size = count * points * 8
        if len(content) - position < size:
            raise MeasurementError(f"{path}: binary data is cut short")
        data = np.frombuffer(content, dtype="<f8", count=count * points, offset=position)
        data = data.reshape(points, count)
    else:
        tokens = content[position:].decode("ascii", errors="replace").split()
        data = np.empty((points, count))
        cursor = 0
        try:
            for point in range(points):
                if int(tokens[cursor]) != point:
                    raise MeasurementError(f"{path}: point {point} is out of order")
                cursor += 1
                for index in range(count):
                    data[point, index] = float(tokens[cursor].split(",")[0])
                    cursor += 1
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}: ASCII data is cut short or garbled") from None

    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_devices(path):
    """MOS instances of an expanded ngspice listing, with their d g s b nodes and junction sizes."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no netlist listing {path}")
    devices = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = LISTING_LINE.match(line)
            if not match:
                continue
            name, rest = match.group(1).lower(), match.group(2).split()
            if name[0] not in "mn" or not any(MOS_MODEL.search(field) for field in rest[:6]):
                continue
            if len(rest) < 5 or not MOS_MODEL.search(rest[4]):
                raise MeasurementError(f"{path}: cannot read device line {line.strip()[:120]!r}")
            areas = {}
            for key, value in JUNCTION.findall(match.group(2)):
                try:
                    areas[key.lower()] = float(value)
                except ValueError:
                    raise MeasurementError(f"{path}: unreadable {key} of {name}") from None
            devices.append((name, [node.lower() for node in rest[:4]], areas))
    if not devices:
        raise MeasurementError(f"{path}: no MOS device in the listing")
    return devices


def node_voltage(vectors, node, length):
    if node in GROUND:
        return np.zeros(length)
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise MeasurementError(f"node {node} was not saved")


def device_stress(vectors, devices):
    """Largest |Vgs|, |Vgd| and |Vds| of every device, worst first."""
    if "time" not in vectors:
        raise MeasurementError("the raw file has no time vector")
    time = vectors["time"]
    results = []
    for name, (drain, gate, source, _body), _areas in devices:
        vd, vg, vs = (node_voltage(vectors, node, len(time)) for node in (drain, gate, source))
        for pair, difference in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            index = int(np.argmax(np.abs(difference)))
            results.append((abs(float(difference[index])), name, pair, float(time[index])))
    results.sort(key=lambda item: item[0], reverse=True)
    return results


def missing_junctions(devices):
    """Devices whose drain or source area or perimeter is absent or zero."""
    return [name for name, _, areas in devices
            if any(areas.get(key, 0.0) <= 0.0 for key in ("as", "ad", "ps", "pd"))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest terminal voltage of every MOS device")
    parser.add_argument("--raw", required=True, nargs="+", help="ngspice raw files of the transients, the worst of all is kept")
    parser.add_argument("--listing", required=True, help="output of 'listing expand'")
    parser.add_argument("--top", type=int, default=5, help="worst devices to list")
    args = parser.parse_args(argv)

    base = os.environ.get("SIGNOFF_DIR", "")

    def located(path):
        return os.path.join(base, path) if base and not os.path.isabs(path) else path

    # read every run before printing, so one bad file prints no figure
    try:
        devices = read_devices(located(args.listing))
        runs = []
        for path in args.raw:
            print(f"stress: reading {path}")
            runs.append((path, device_stress(read_raw(located(path)), devices)))
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for path, results in runs:
        value, name, pair, when = results[0]
        print(f"stress: {path} worst {name} {pair} {value:.4f} V at {when * 1e9:.3f} ns")

    results = sorted(((value, name, pair, when, path) for path, found in runs
                      for value, name, pair, when in found), key=lambda item: item[0], reverse=True)
    count = len({item[1] for item in results})
    print(f"stress: {count} devices read in {len(runs)} runs")
    seen = set()
    for value, name, pair, when, path in results:
        if name in seen:
            continue
        seen.add(name)
        print(f"stress: {name} {pair} {value:.4f} V at {when * 1e9:.3f} ns in {path}")
        if len(seen) == args.top:
            break
    missing = missing_junctions(devices)
    for name in missing[:args.top]:
        print(f"stress: {name} has no junction area or perimeter")
    print(f"vmax_v = {results[0][0]:.4f}")
    print(f"junctions_missing = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
