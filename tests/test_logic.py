"""Logic bench runner tests"""

import pytest

from colpitts import testbench

ROOT = testbench.ROOT
PASSING = "reset: en low from X\nfailures = 0\nunknown_outputs = 0\n"

logic = testbench.load_bench("logic")


def test_results_read():
    assert logic.results("wake at 5.05 ns\nfailures = 3\n  unknown_outputs = 2\n") == {"failures": 3,
                                                                                      "unknown_outputs": 2}


@pytest.mark.parametrize("output", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = none\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 0.5\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = \n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_results_refused(output):
    with pytest.raises(logic.BenchError):
        logic.results(output)


def small_bench(folder, body):
    bench = folder / "bench.sv"
    bench.write_text(f"module logic_bench;\n  initial begin\n{body}\n  end\nendmodule\n")
    return bench


def run_main(monkeypatch, tmp_path, bench, netlist):
    monkeypatch.setattr(logic, "BENCH", bench)
    monkeypatch.setitem(logic.DESIGNS, "netlist", (netlist, ["-DGATES"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return logic.main()


def test_totals_over_both_designs(monkeypatch, tmp_path, capsys):
    bench = small_bench(tmp_path, '    $display("failures = 2");\n    $display("unknown_outputs = 1");')
    print("running a small bench around both designs")
    assert run_main(monkeypatch, tmp_path, bench, ROOT / "rtl" / "wake_sequencer.sv") == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 4" in lines
    assert "unknown_outputs = 2" in lines


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    bench = small_bench(tmp_path, '    $display("failures = 0");\n    $display("unknown_outputs = 0");')
    assert run_main(monkeypatch, tmp_path, bench, tmp_path / "absent.v") == 1
    captured = capsys.readouterr()
    assert "absent.v is missing" in captured.err
    assert "failures =" not in captured.out


def test_missing_result_line_fails(monkeypatch, tmp_path, capsys):
    bench = small_bench(tmp_path, '    $display("failures = 0");\n    $display("logic_bench: timed out");')
    assert run_main(monkeypatch, tmp_path, bench, ROOT / "rtl" / "wake_sequencer.sv") == 1
    assert "no result line for unknown_outputs" in capsys.readouterr().err


def test_garbled_result_line_fails(monkeypatch, tmp_path, capsys):
    bench = small_bench(tmp_path, '    $display("failures = x");\n    $display("unknown_outputs = 0");')
    assert run_main(monkeypatch, tmp_path, bench, ROOT / "rtl" / "wake_sequencer.sv") == 1
    assert "unreadable result line" in capsys.readouterr().err


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    bench = small_bench(tmp_path, "    this is not verilog;")
    assert run_main(monkeypatch, tmp_path, bench, ROOT / "rtl" / "wake_sequencer.sv") == 1
    assert "iverilog exited" in capsys.readouterr().err


def test_failed_run_fails(monkeypatch, tmp_path, capsys):
    bench = small_bench(tmp_path, '    $display("failures = 0");\n    $display("unknown_outputs = 0");\n'
                                  '    $fatal(1, "stopped");')
    assert run_main(monkeypatch, tmp_path, bench, ROOT / "rtl" / "wake_sequencer.sv") == 1
    assert "vvp exited" in capsys.readouterr().err
