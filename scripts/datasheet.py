#!/usr/bin/env python3
"""Datasheet of snotrack from a sign-off run"""

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
import model_fit  # noqa: E402

CORNERS = ["typ", "slow", "slow_cold", "fast"]
COMMON_MODE_ROWS = ["common_mode_func", "common_mode_sfdr", "common_mode_settle", "common_mode_feedthrough",
                    "common_mode_power", "common_mode_input_low"]


class DatasheetError(Exception):
    pass


def read_values(run):
    """Every row value of a run, as {row: {where: value}}."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
    return values


def read_figures(folder, names):
    """The named 'name = value' figures that a run printed in its logs."""
    text = ""
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path) as handle:
                text += handle.read() + "\n"
    try:
        return model_fit.read_values(text, names)
    except model_fit.MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None


def row(values, name, wheres=None):
    if name not in values:
        raise DatasheetError(f"row {name} has no values in the run")
    picked = values[name] if wheres is None else {where: values[name].get(where) for where in wheres}
    if not picked or any(value is None for value in picked.values()):
        raise DatasheetError(f"row {name} lacks a value at {', '.join(w for w, v in picked.items() if v is None) or 'any point'}")
    return picked


def spread(values, digits):
    """Minimum, typical (at typ where there is one) and maximum of a set of values, as text."""
    numbers = list(values.values())
    typical = values.get("typ", values.get("typ temp=70", ""))
    text = [f"{min(numbers):.{digits}f}", f"{typical:.{digits}f}" if typical != "" else "", f"{max(numbers):.{digits}f}"]
    return text


def read_crossings(folder):
    """Row values of a crossings run (make crossings), from the values.csv of each of its groups."""
    if not os.path.isdir(folder):
        raise DatasheetError(f"no crossings run in {folder}")
    groups = sorted(entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry)))
    if not groups:
        raise DatasheetError(f"{folder} holds no crossings group")
    values = {}
    for group in groups:
        for name, found in read_values(os.path.join(folder, group)).items():
            values.setdefault(name, {}).update(found)
    return values


def extremes(sources, digits):
    """Minimum, typical and maximum over several runs, and where each extreme was found.

    sources is a list of (run label, {where: value}); typical is the CI run's typ value."""
    entries = [(value, where, label) for label, found in sources for where, value in found.items()]
    if not entries:
        raise DatasheetError("no values to report")
    low = min(entries, key=lambda entry: entry[0])
    high = max(entries, key=lambda entry: entry[0])
    typical = ""
    for label, found in sources[:1]:
        for where in ("typ", "typ temp=70"):
            if where in found:
                typical = f"{found[where]:.{digits}f}"
                break
    place = f"{low[1]} ({low[2]})" if low[1:] == high[1:] else f"{low[1]} ({low[2]}), {high[1]} ({high[2]})"
    return [f"{low[0]:.{digits}f}", typical, f"{high[0]:.{digits}f}"], place


def samples_of(values):
    return {where: value for where, value in values.items() if "sample" in where}


def block_area_estimate(root):
    """Drawn core area plus an estimate for the schematic blocks: cap_cmim plates, and MOS gates and diffusions."""
    plate, active = 0.0, 0.0
    for name in ("snotrack_ota", "snotrack_cmfb", "snotrack_bias", "snotrack_switches", "snotrack_clkgen"):
        with open(os.path.join(root, "circuits", f"{name}.spice")) as handle:
            for line in handle:
                words = line.split()
                if not words or not words[0].lower().startswith("x"):
                    continue
                size = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
                if "cap_cmim" in words:
                    plate += (float(size["w"]) + 0.6) * (float(size["l"]) + 0.6)
                elif "sg13_lv_nmos" in words or "sg13_lv_pmos" in words:
                    fingers = int(re.search(r"ng=(\d+)", line)[1]) if "ng=" in line else 1
                    active += float(size["w"]) * (float(size["l"]) + 0.6) + float(size["w"]) / fingers * 0.6
                elif "rppd" in words:
                    plate += float(size["w"]) * float(size["l"]) * 3
    return plate, active


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff/snotrack.toml, such as build/signoff/snotrack")
    parser.add_argument("sampler", help="run folder of signoff/sampler.toml, such as build/signoff/sampler")
    parser.add_argument("crossings", help="run folder of make crossings, such as build/crossings")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--crossings-label", required=True, help="the crossings run, as the datasheet names it")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    try:
        text = datasheet(arguments.run, arguments.sampler, arguments.crossings, arguments.label, arguments.crossings_label, root)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {arguments.out}")
    return 0


def datasheet(run, sampler, crossings, label, crossings_label, root):
    values = read_values(run)
    core = read_values(sampler)
    with open(os.path.join(sampler, "report.json")) as handle:
        core_area = json.load(handle)["figures"]["snotrack_sampler.area_um2"]

    # collect the electrical table over the CI run and the crossings run
    crossing_values = read_crossings(crossings)
    table = []

    def add(name, names, digits, unit, bench, limit, wheres=None, mismatch=False, crossing=True, source="extracted core"):
        found = {}
        for each in names:
            picked = row(values, each, wheres)
            found.update(samples_of(picked) if mismatch else picked)
        sources = [("CI", found)]
        if crossing:
            extra = {}
            for each in names:
                extra.update(crossing_values.get(each, {}))
            if extra:
                sources.append(("crossings", extra))
        text, place = extremes(sources, digits)
        table.append(f"| {name} | {limit} | {' | '.join(text)} | {unit} | {source} | {bench} | {place} |")

    add("SFDR, 141.875 MHz, 0.8 Vpp", ["sfdr", "sfdr_input_high", "sfdr_fast_hot_low"], 1, "dBc", "sfdr", "at least 58 (stretch 64)")
    add("SFDR over mismatch samples, typ", ["sfdr_mismatch"], 1, "dBc", "sfdr", "at least 58", mismatch=True, crossing=False)
    add("track-mode bandwidth, source to Cs", ["bandwidth"], 0, "MHz", "track_bw", "at least 500")
    add("hold settling to 0.1% of full scale", ["settling"], 1, "ns", "settle", "at most 22")
    add("hold feedthrough, 140 MHz full scale", ["feedthrough"], 1, "dB", "feedthrough", "at most -55")
    add("largest device voltage, fast, 0 and 70 C", ["stress", "stress_hot"], 3, "V", "vstress", "at most 1.42")
    add("input-referred noise, 70 C", ["noise"], 1, "uVrms", "noise", "at most 200")
    add("supply power at 20 MS/s, typ", ["power"], 2, "mW", "power", "at most 3.5")
    add("held-sample error, eight levels", ["function"], 2, "%FS", "func", "at most 1")
    add("held-sample error over the mismatch samples, typ, mean plus 3 sigma", ["function_mismatch"], 2, "%FS", "func", "at most 1",
        mismatch=True, crossing=False)
    add("differential phase margin", ["stability_dm"], 1, "deg", "loop", "at least 60")
    add("common-mode phase margin", ["stability_cm"], 1, "deg", "loop", "at least 45")
    add("start-up, worse of power-up and enable", ["startup"], 0, "ns", "startup", "at most 1000")
    add("S1 turn-on after the rising clk edge", ["turn_on"], 1, "ns", "track_bw", "at most 14")
    add("aperture-delay sigma between the channels, 10 samples", ["aperture"], 2, "ps", "aperture", "stretch, at most 1", crossing=False)
    add("output common mode against vocm at the first sample", COMMON_MODE_ROWS, 1, "mV", "every bench that holds samples", "at most 10")
    add("power-down supply current, bench current included", ["powerdown_current"], 1, "uA", "powerdown", "at most 25")
    add("model SFDR against the transistors", ["model_agreement"], 2, "dB", "model", "at most 3", source="model and extracted core")
    add("the same at 61.875 MHz, slow_cold", ["model_agreement_low"], 2, "dB", "model", "at most 3", crossing=False,
        source="model and extracted core")

    # collect the two-channel table
    dual = []
    for name, names, digits, unit, bench, limit in (
            ("held-sample error, worse channel", ["dual_function"], 3, "%FS", "dual_func", "at most 1"),
            ("SFDR at 141.875 MHz, worse channel", ["dual_sfdr"], 1, "dBc", "dual_sfdr", "at least 58"),
            ("output common mode at the first sample, worse channel", ["dual_common_mode_func", "dual_common_mode_sfdr"], 1, "mV",
             "dual_func, dual_sfdr", "at most 10"),
            ("crosstalk from a full-scale tone on a into b at rest", ["crosstalk"], 1, "dBc", "crosstalk", "at most -90"),
            ("sampling skew between the channels, sigma of 10 samples", ["channel_skew"], 3, "ps", "aperture", "stretch, at most 0.3")):
        found = {}
        for each in names:
            found.update(row(values, each))
        text, place = extremes([("CI", found)], digits)
        dual.append(f"| {name} | {limit} | {' | '.join(text)} | {unit} | extracted core | {bench} | {place} |")
    text, place = extremes([("CI", row(core, "core_bandwidth", CORNERS))], 0)
    table.insert(3, f"| core bandwidth, drawn core alone | at least 500 | {' | '.join(text)} | MHz | extracted core | core_bw | {place} |")

    # read the model and transistor SFDR beside each other
    model_lines, missed = [], []
    for corner in CORNERS:
        found = read_figures(os.path.join(run, "spec", "model", corner), ["model_sfdr_dbc", "transistor_sfdr_dbc", "sfdr_error_db"])
        model_lines.append(f"| {corner} | {found['model_sfdr_dbc']:.1f} | {found['transistor_sfdr_dbc']:.1f} | {found['sfdr_error_db']:.2f} |")
        if found["sfdr_error_db"] > 3:
            missed.append(corner)
    if missed:
        model_lines.append("")
        model_lines.append(f"The model misses the 3 dB of the row model_agreement at {', '.join(missed)}, so that row is open "
                           "in signoff/pending with its cause, and the model's figures at that corner should not be used for design.")

    # read the offset and gain error over the mismatch samples of func
    offsets, gains = [], []
    samples = sorted(entry for entry in os.listdir(os.path.join(run, "spec", "func")) if entry.startswith("typ_sample_"))
    if len(samples) < 2:
        raise DatasheetError("func has fewer than two mismatch samples in the run")
    for sample in samples:
        found = read_figures(os.path.join(run, "spec", "func", sample), ["offset_mv", "gain_error_pct"])
        offsets.append(found["offset_mv"])
        gains.append(found["gain_error_pct"])
    typical = read_figures(os.path.join(run, "spec", "func", "typ"), ["offset_mv", "gain_error_pct"])

    # read the sequencer flow's figures
    flow = read_figures(os.path.join(run, "spec", "seq_flow", "typ"), ["route_violations", "setup_slack_ns", "hold_slack_ns"])
    ready = row(values, "startup", CORNERS)
    settle = row(values, "settling", CORNERS)
    plate, active = block_area_estimate(root)
    estimate = core_area + 1.3 * (plate + 2.5 * active)

    return TEMPLATE.format(
        label=label, crossings_label=crossings_label, sample_count=len(samples),
        table="\n".join(table), dual="\n".join(dual),
        model="\n".join(model_lines),
        offset_typ=typical["offset_mv"], gain_typ=typical["gain_error_pct"],
        offset_sigma=statistics.stdev(offsets), offset_worst=max(offsets, key=abs),
        gain_mean=statistics.mean(gains), gain_sigma=statistics.stdev(gains),
        core_area=core_area, plate=plate, active=active, estimate=math.ceil(estimate / 1000) * 1000,
        settle_worst=max(settle.values()), ready_worst=max(ready.values()),
        route=int(flow["route_violations"]), setup=flow["setup_slack_ns"], hold=flow["hold_slack_ns"],
        powerdown=row(values, "powerdown_current")["fast"], ibias_node=1000 * row(values, "powerdown_ibias")["fast"],
    )


TEMPLATE = """# snotrack datasheet

Generated by `make datasheet` (scripts/datasheet.py) from {label}. Do not edit by hand.

snotrack is a differential bootstrapped track-and-hold for the IHP SG13G2 process at 1.2 V. It subsamples a 50 to 150 MHz photoreceiver output at 20 MS/s, straight down to a low IF, for the chip's converter. Each side has a bootstrapped NMOS switch that samples onto a 0.6 pF MIM capacitor at its bottom plate. A flip-around hold stage on a folded-cascode OTA with switched-capacitor common-mode feedback drives the held sample to the converter. The block tracks while clk is high and samples on its falling edge. The sequencer snotrack_seq starts the block and tells the converter when its samples are good.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input around vdd/2, 0.8 Vpp differential full scale, from a 100 ohm differential source |
| outp, outn | output | held output around vocm (vdd/2), for a 1 pF differential converter input |
| clk | input | 20 MHz sampling clock with 100 ps edges, high for track |
| en | input | high to run, low to park the phases in hold and turn the bias off |
| ibias | input | 20 uA bias current into the block |
| vdd, vss | supply | 1.08 to 1.32 V |

| Sequencer port | Direction | Description |
|---|---|---|
| clk | input | the 20 MHz sampling clock |
| rst_n | input | asynchronous reset, active low |
| enable | input | request from the system |
| en | output | to the track-and-hold, one cycle after enable |
| valid | output | samples are good, 12 cycles (600 ns) after en |
| frame | output | one cycle in every 32 samples while valid |

en and valid fall as soon as enable falls, with no clock edge.

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| process corners | typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 70 C), slow_cold (ss, 1.08 V, 0 C), fast (ff, 1.32 V, 0 C), with wcs passives at the slow corners and bcs at fast |
| input common mode | vdd/2 within 0.1 V |
| input signal | up to 0.8 Vpp differential, 50 to 150 MHz |
| sampling clock | 20 MHz |
| load | 1 pF differential (2 pF per side to vss in the benches) |

## Electrical characteristics

Every transistor figure comes from ngspice on the sampler core extracted from its layout, with the other blocks from their schematics and estimated wiring ("extracted core"). Minimum and maximum run over every condition recorded inside the operating conditions above: the four corners and the project's own rows of the CI run ({label}), and the crossings run ({crossings_label}), which adds fast and hot at 1.08 V, passives against transistors and the input common mode 0.1 V either side of vdd/2. The last column names the condition and the run of each extreme. Typical is the typ corner of the CI run (27 C, or 70 C for noise).

| Parameter | Limit | Min | Typ | Max | Unit | Source | Bench | Min, max at |
|---|---|---|---|---|---|---|---|---|
{table}

The model figures come from the model bench, which characterises the blocks at each corner, runs the real-number model in Icarus on the 141.875 MHz tone, and runs the transistor SFDR deck beside it:

| Corner | Model SFDR (dBc) | Transistor SFDR (dBc) | Difference (dB) |
|---|---|---|---|
{model}

## Two channels

snotrack_dual holds two channels of this block on one clock generator and one bias block, with ports inp_a, inn_a, inp_b, inn_b, outp_a, outn_a, outp_b and outn_b in place of inp, inn, outp and outn, and clk, en, ibias, vdd and vss shared. Its figures come from the CI run at typ:

| Parameter | Limit | Min | Typ | Max | Unit | Source | Bench | Min, max at |
|---|---|---|---|---|---|---|---|---|
{dual}

## Offset and gain error

The func bench fits a straight line through eight held levels from -FS to +FS. At typ the input-referred offset is {offset_typ:.3f} mV and the gain error {gain_typ:.3f}%. Over the {sample_count} mismatch samples at typ the offset has a standard deviation of {offset_sigma:.3f} mV (worst {offset_worst:.3f} mV), and the gain error averages {gain_mean:.3f}% with a standard deviation of {gain_sigma:.3f}%. The finite loop gain of the flip-around hold stage would take about 0.8% off the held level, and a capacitor of 0.84% of Cs from each x node to the opposite output cancels most of it, so the gain error follows the OTA's gain over the corners.

## Timing

The converter should sample the held output 22 ns after the falling clock edge. Settling to 0.1% of full scale takes at most {settle_worst:.1f} ns over the corners, and the next track phase starts 25 ns after the falling edge, so the sampling window runs from {settle_worst:.1f} to 25 ns after the falling edge. After en rises, the block is ready within {ready_worst:.0f} ns at the worst corner, from a cold power-up or after a long disable. The sequencer raises valid 600 ns after en.

## Power-down

With en low the phases park in hold and every bias branch is off. The supply current is {powerdown:.1f} uA at fast, 20 uA of it the bench current shunted to vss, and the ibias node sits at {ibias_node:.1f} mV.

## Area

The drawn core (two bootstrapped switches with Cb, Cs and the feedthrough replicas) is {core_area:.0f} um². The other blocks are not drawn yet. Their MIM plates take about {plate:.0f} um² and their transistors about {active:.0f} um² of gate and diffusion, so the whole block is estimated at {estimate:.0f} um² with wiring and spacing.

## Sequencer

The stock OpenROAD flow for ihp-sg13g2 places and routes snotrack_seq with a 50 ns clock at its slow and fast corners and a 5% derate. It finished with {route} routing violations, {setup:.3f} ns of worst setup slack and {hold:.3f} ns of worst hold slack.

## Plots

Output spectrum of the held output at 141.875 MHz, typ, extracted core (sfdr bench of the run above):

![Output spectrum](datasheet_spectrum.png)

SFDR against input frequency from 50 to 150 MHz, from the model at each corner (`make spectra`, doc/spectra.md):

![SFDR against input frequency](spectra_typ.png)

Track-mode gain against frequency at each corner, against the 125 MHz tone (track_bw bench of the run above, 10 mV tones in an 8 ns window of a running track phase):

![Track-mode gain](datasheet_track_gain.png)

Hold settling of a full-scale step at each corner (settle bench of the run above), with the 0.1% band and the converter's sampling instant:

![Hold settling](datasheet_settling.png)

The drawn core:

![Drawn core](layout.png)
"""


if __name__ == "__main__":
    sys.exit(main())
