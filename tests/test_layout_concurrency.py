# Layout builds running side by side

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
COPIES = 6


def test_layout_in_parallel_copies(tmp_path):
    # Start make layout in several clean copies at once, as signoff builds its faults
    runs = []
    for index in range(COPIES):
        copy = tmp_path / f"copy{index}"
        copy.mkdir()
        shutil.copy(ROOT / "Makefile", copy / "Makefile")
        shutil.copytree(ROOT / "layout", copy / "layout")
        log = open(copy / "layout.log", "w")
        runs.append((copy, log, subprocess.Popen(["make", "-s", "layout"], cwd=copy, stdout=log, stderr=subprocess.STDOUT)))
    print(f"started make layout in {COPIES} copies")

    # Wait for each and collect the failures
    failed = []
    for copy, log, process in runs:
        returncode = process.wait(timeout=300)
        log.close()
        built = (copy / "build/layout/snotrack_sampler.gds").is_file()
        print(f"{copy.name}: exit {returncode}, GDS {'written' if built else 'missing'}")
        if returncode != 0 or not built:
            failed.append(f"{copy.name}: exit {returncode}\n{(copy / 'layout.log').read_text()[-2000:]}")
    assert not failed, "\n".join(failed)
