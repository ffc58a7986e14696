"""Sign-off cost summary tests"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import signoff_cost  # noqa: E402


def make_run(folder, log, queued, seconds, command="ngspice -b run.sp"):
    """A run whose command file was written at 1000 s, which waited queued seconds for a core and
    then ran for seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{log}.cmd").write_text(command)
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (1000, 1000))
    os.utime(folder / log, (1000 + queued + seconds, 1000 + queued + seconds))
    return {str(folder / log): 1000 + queued}


def summary(capsys, births, *folders):
    print("summing", *folders)
    code = signoff_cost.main([str(folder) for folder in folders])
    return code, capsys.readouterr().out


def rows(text):
    return {" ".join(line.split()[:-3]): line.split()[-3:] for line in text.splitlines()[2:] if len(line.split()) > 3}


@pytest.fixture
def births(monkeypatch):
    table = {}
    monkeypatch.setattr(signoff_cost, "birth_time", lambda path: table.get(str(path)))
    return table


def test_runs_are_summed_by_bench_without_their_wait(tmp_path, capsys, births):
    top = tmp_path / "snotrack"
    births.update(make_run(top / "spec" / "sfdr" / "typ", "run.log", 0, 300))
    births.update(make_run(top / "spec" / "sfdr" / "slow", "run.log", 300, 180))
    births.update(make_run(top / "spec" / "model" / "typ", "command.log", 50, 600, "python3 scripts/model_bench.py"))
    births.update(make_run(top / "spec" / "settle" / "typ", "run.log", 500, 60))
    code, out = summary(capsys, births, top)
    assert code == 0
    table = rows(out)
    assert table["snotrack sfdr"] == ["2", "8.0", "4.00"]
    assert table["snotrack model"] == ["1", "10.0", "10.00"]
    # the costliest bench first, after the progress line and the header
    assert out.splitlines()[2].startswith("snotrack model")
    assert out.splitlines()[-1].split()[-1] == "19.0"
    assert "note:" not in out


def test_a_log_without_a_creation_time_is_timed_from_its_command_file(tmp_path, capsys, births):
    top = tmp_path / "snotrack"
    make_run(top / "spec" / "settle" / "typ", "run.log", 30, 60)
    code, out = summary(capsys, births, top)
    assert rows(out)["snotrack settle"] == ["1", "1.5", "1.50"]
    assert "note: 1 runs" in out


def test_flow_counts_its_two_threads(tmp_path, capsys, births):
    top = tmp_path / "snotrack"
    births.update(make_run(top / "spec" / "seq_flow" / "typ", "command.log", 10, 120, "make -s seq-flow"))
    assert rows(summary(capsys, births, top)[1])["snotrack seq_flow"] == ["1", "4.0", "4.00"]


def test_missing_or_empty_folder_fails(tmp_path, capsys, births):
    assert summary(capsys, births, tmp_path / "absent")[0] != 0
    (tmp_path / "empty").mkdir()
    assert summary(capsys, births, tmp_path / "empty")[0] != 0


def test_birth_time_of_a_new_file(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("x\n")
    found = signoff_cost.birth_time(str(path))
    assert found is None or abs(found - os.path.getmtime(path)) < 5
    with pytest.raises(OSError):
        signoff_cost.birth_time(str(tmp_path / "absent"))
