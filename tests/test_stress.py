"""Stress reader tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import stress  # noqa: E402


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    data = np.column_stack([vectors[name] for name in names])
    if binary:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())
    else:
        lines.append("Values:")
        for point, row in enumerate(data):
            lines.append(f" {point}\t{row[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")
    return path


def write_listing(path, devices):
    lines = ["\t* stress test", "", "  12 : vdd vdd 0 1.2",
             "  14 : n.x1.xr.nr1 x1.a x1.bn vdd x1.dt x1.xr:res_rppd w=1e-6 l=1e-6"]
    for number, (name, nodes, model) in enumerate(devices, 20):
        sizes = "as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06"
        if name.endswith("bare"):
            sizes = "as=0 ad=3.4e-13 ps=0 pd=2.68e-06"
        lines.append(f"  {number} : {name} {' '.join(nodes)} {model} w=1e-06 l=1.3e-07 nf=1 {sizes}")
    path.write_text("\n".join(lines) + "\n")
    return path


TIME = np.linspace(0.0, 10e-9, 11)


def ramp(peak_index, peak, base=0.0):
    values = np.full(len(TIME), base)
    values[peak_index] = peak
    return values


def vectors():
    return {
        "time": TIME,
        "v(vdd)": np.full(len(TIME), 1.2),
        "v(x1.g)": ramp(3, 1.31, base=0.2),
        "v(x1.d)": ramp(6, 0.9, base=0.3),
        "v(x1.s)": np.full(len(TIME), 0.1),
        "v(x1.b)": np.full(len(TIME), -1.5),
        "v(x1.a)": np.zeros(len(TIME)),
        "v(x1.bn)": np.zeros(len(TIME)),
    }


NMOS = ("n.x1.xm1.nsg13_lv_nmos", ["x1.d", "x1.g", "x1.s", "x1.b"], "x1.xm1:sg13g2_lv_nmos_psp")
PMOS = ("n.x1.xm2.nsg13_lv_pmos", ["x1.s", "vdd", "0", "vdd"], "x1.xm2:sg13g2_lv_pmos_psp")


def run(tmp_path, devices, data=None, binary=True):
    raw = write_raw(tmp_path / "stress.raw", data or vectors(), binary=binary)
    listing = write_listing(tmp_path / "expanded.txt", devices)
    return stress.main(["--raw", str(raw), "--listing", str(listing)])


def worst_line(text):
    return next(line for line in text.splitlines() if line.startswith("stress: n."))


def figure(text):
    return float(text.split("vmax_v = ")[1].split()[0])


def test_known_answer_and_body_ignored(tmp_path, capsys):
    # worst is Vgs of the NMOS at 1.31 - 0.1; the body at -1.5 V must not count
    assert run(tmp_path, [NMOS]) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(1.21, abs=1e-6)


def test_pmos_sign_counts(tmp_path, capsys):
    # PMOS with its gate at vdd, source at x1.s (0.1 V) and drain at ground: |Vgs| = 1.2 V
    assert run(tmp_path, [PMOS]) == 0
    out = capsys.readouterr().out
    assert figure(out) == pytest.approx(1.2, abs=1e-6)
    assert "n.x1.xm2.nsg13_lv_pmos vgs" in out


def test_worst_device_in_either_order(tmp_path, capsys):
    data = vectors()
    data["v(x1.g)"] = ramp(3, 1.0, base=0.2)
    assert run(tmp_path, [NMOS, PMOS], data) == 0
    first = capsys.readouterr().out
    assert run(tmp_path, [PMOS, NMOS], data) == 0
    second = capsys.readouterr().out
    assert figure(first) == figure(second) == pytest.approx(1.2, abs=1e-6)
    assert worst_line(first).startswith("stress: n.x1.xm2")
    assert worst_line(second).startswith("stress: n.x1.xm2")


def test_drain_peak_at_its_own_time(tmp_path, capsys):
    data = vectors()
    data["v(x1.g)"] = np.full(len(TIME), 0.0)
    data["v(x1.d)"] = ramp(6, 1.4, base=0.3)
    assert run(tmp_path, [NMOS], data) == 0
    out = capsys.readouterr().out
    assert figure(out) == pytest.approx(1.4, abs=1e-6)
    assert "vgd 1.4000 V at 6.000 ns" in out


def test_junction_areas_counted(tmp_path, capsys):
    bare = ("n.x1.xm3.bare", ["x1.d", "x1.g", "x1.s", "x1.b"], "x1.xm3:sg13g2_lv_nmos_psp")
    assert run(tmp_path, [NMOS, PMOS]) == 0
    assert "junctions_missing = 0" in capsys.readouterr().out
    assert run(tmp_path, [NMOS, bare, PMOS]) == 0
    out = capsys.readouterr().out
    assert "junctions_missing = 1" in out
    assert "n.x1.xm3.bare has no junction area" in out


def test_ascii_raw(tmp_path, capsys):
    assert run(tmp_path, [NMOS], binary=False) == 0
    assert figure(capsys.readouterr().out) == pytest.approx(1.21, abs=1e-6)


def test_missing_node_fails(tmp_path):
    data = vectors()
    del data["v(x1.d)"]
    assert run(tmp_path, [NMOS], data) == 1


def test_truncated_raw_fails(tmp_path):
    raw = write_raw(tmp_path / "stress.raw", vectors())
    raw.write_bytes(raw.read_bytes()[:-20])
    listing = write_listing(tmp_path / "expanded.txt", [NMOS])
    assert stress.main(["--raw", str(raw), "--listing", str(listing)]) == 1


def test_missing_files_fail(tmp_path):
    listing = write_listing(tmp_path / "expanded.txt", [NMOS])
    assert stress.main(["--raw", str(tmp_path / "none.raw"), "--listing", str(listing)]) == 1
    raw = write_raw(tmp_path / "stress.raw", vectors())
    assert stress.main(["--raw", str(raw), "--listing", str(tmp_path / "none.txt")]) == 1


def test_listing_without_devices_fails(tmp_path):
    assert run(tmp_path, []) == 1


def test_garbled_device_line_fails(tmp_path):
    raw = write_raw(tmp_path / "stress.raw", vectors())
    listing = tmp_path / "expanded.txt"
    listing.write_text("  20 : n.x1.xm1.nsg13_lv_nmos x1.d x1.g sg13g2_lv_nmos_psp\n")
    assert stress.main(["--raw", str(raw), "--listing", str(listing)]) == 1


@pytest.fixture
def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not shutil.which("ngspice") or not (kit / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail("ngspice and the IHP SG13G2 models are needed for this test")
    return kit


def test_real_ngspice_run(tmp_path, kit_models, capsys):
    # an inverter whose input pulses to 1.35 V: both devices see it across gate and drain
    osdi = sorted((kit_models / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    (tmp_path / "deck.sp").write_text(f"""* stress reader check
.lib {kit_models}/models/cornerMOSlv.lib mos_tt
.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 1.1n 1.35 3n 1.35 3.1n 0)
x1 a y vdd 0 inverter
.control
save all
tran 10p 5n
listing e > expanded.txt
write stress.raw
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    assert stress.main(["--raw", str(tmp_path / "stress.raw"),
                        "--listing", str(tmp_path / "expanded.txt")]) == 0
    out = capsys.readouterr().out
    assert "2 devices read" in out
    assert "junctions_missing = 0" in out
    assert figure(out) == pytest.approx(1.35, abs=2e-3)
    assert "n.x1.xn.nsg13_lv_nmos vgd 1.35" in out
    assert "n.x1.xp.nsg13_lv_pmos vgd 1.35" in out


def several_runs(tmp_path, peaks):
    paths = []
    for index, peak in enumerate(peaks):
        data = vectors()
        data["v(x1.g)"] = ramp(3 + index, peak, base=0.2)
        paths.append(str(write_raw(tmp_path / f"stress_{index}.raw", data)))
    listing = write_listing(tmp_path / "expanded.txt", [NMOS])
    return paths, str(listing)


@pytest.mark.parametrize("peaks, worst, where", [([1.45, 1.21, 1.31], 1.35, "stress_0.raw"),
                                                 ([1.21, 1.31, 1.45], 1.35, "stress_2.raw")])
def test_worst_of_several_runs(tmp_path, capsys, peaks, worst, where):
    # Vgs peaks at the gate level less the 0.1 V source
    paths, listing = several_runs(tmp_path, peaks)
    assert stress.main(["--raw", *paths, "--listing", listing]) == 0
    out = capsys.readouterr().out
    assert figure(out) == pytest.approx(worst, abs=1e-6)
    assert worst_line(out).endswith(where)
    assert "in 3 runs" in out


@pytest.mark.parametrize("position", [0, 2])
def test_missing_run_fails(tmp_path, capsys, position):
    paths, listing = several_runs(tmp_path, [1.21, 1.31, 1.45])
    os.remove(paths[position])
    assert stress.main(["--raw", *paths, "--listing", listing]) == 1
    assert "vmax_v" not in capsys.readouterr().out


@pytest.mark.parametrize("position", [0, 2])
def test_truncated_run_fails(tmp_path, capsys, position):
    paths, listing = several_runs(tmp_path, [1.21, 1.31, 1.45])
    content = Path(paths[position]).read_bytes()
    Path(paths[position]).write_bytes(content[:len(content) // 2])
    assert stress.main(["--raw", *paths, "--listing", listing]) == 1
    assert "vmax_v" not in capsys.readouterr().out
