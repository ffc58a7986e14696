"""Phase result reader tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cosim_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_code_to_degrees():
    assert cosim_bench.phase_degrees(0) == 0.0
    assert cosim_bench.phase_degrees(2 ** 16) == pytest.approx(90.0)
    assert cosim_bench.phase_degrees(2 ** 17) == pytest.approx(180.0)
    assert cosim_bench.phase_degrees(3 * 2 ** 16) == pytest.approx(270.0)
    assert cosim_bench.phase_degrees(2 ** 18 - 1) == pytest.approx(360.0 - 360.0 / 2 ** 18)


def test_error_sign_both_orders():
    assert cosim_bench.phase_error(20.0, 10.0) == pytest.approx(10.0)
    assert cosim_bench.phase_error(10.0, 20.0) == pytest.approx(-10.0)


def test_error_wraps_across_zero_both_orders():
    assert cosim_bench.phase_error(359.99, 0.01) == pytest.approx(-0.02)
    assert cosim_bench.phase_error(0.01, 359.99) == pytest.approx(0.02)
    assert cosim_bench.phase_error(180.0 + 137.29, 137.29) == pytest.approx(-180.0)


def test_results_read_in_order():
    text = "controls at 1.0 ns: swap 0\nphase_result = 49989 at 14050.071 ns\nphase_result = 50000 at 30050.071 ns\n"
    assert cosim_bench.read_results(text) == [(49989, pytest.approx(14.050071e-6)), (50000, pytest.approx(30.050071e-6))]


def test_no_result_is_empty():
    assert cosim_bench.read_results("controls at 1.0 ns: swap 0\n") == []


@pytest.mark.parametrize("line", ["phase_result = 12x at 5.0 ns", "phase_result = 12 at ns", "phase_result 12",
                                  "phase_result = 262144 at 5.0 ns", "phase_result = -1 at 5.0 ns"])
def test_garbled_result_fails(line):
    with pytest.raises(BenchError):
        cosim_bench.read_results(line + "\n")


def test_logic_that_did_not_load_fails():
    text = "Warning: mismatched XSPICE/co-simulator input counts: 1/0\nphase_result = 10 at 5.0 ns\n"
    with pytest.raises(BenchError):
        cosim_bench.read_results(text)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cosim_bench.main(["pd_function.sp", "--phase-deg", "10", "--case", "equal"]) == 1
    assert "failed" in capsys.readouterr().err


def test_case_setting_must_be_name_value():
    assert cosim_bench.parse_case(["low", "amplitude_b=0.1"]) == ("low", [("amplitude_b", "0.1")])
    with pytest.raises(BenchError):
        cosim_bench.parse_case(["low", "amplitude_b"])
