import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "run_dwa_rtl.py"
spec = importlib.util.spec_from_file_location("run_dwa_rtl", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_figures_read_from_simulation_output():
    text = "vector 3: pointer 2, expected 1\nvectors = 1006\nmismatches = 12\n$finish called\n"
    assert bench.parse_figures(text, ["vectors", "mismatches"]) == {"vectors": 1006, "mismatches": 12}


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="no 'mismatches'"):
        bench.parse_figures("vectors = 6\n", ["vectors", "mismatches"])


@pytest.mark.parametrize("line", ["mismatches = x", "mismatches = -1", "mismatches = 3 4", "mismatches = "])
def test_garbled_figure_fails(line):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(line + "\n", ["mismatches"])


def test_repeated_figure_fails():
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.parse_figures("unknowns = 0\nunknowns = 3\n", ["unknowns"])


def test_empty_output_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_figures("", ["checks"])


def test_vectors_start_with_known_sequence():
    lines = bench.vector_lines(bench.stimulus(count=0))
    assert lines == ["07 07 3", "0f 78 7", "00 00 7", "03 81 1", "1f 3e 6", "07 c1 1"]


def test_stimulus_is_seeded_and_mixes_patterns():
    first = bench.stimulus(seed=1000, count=200)
    assert first == bench.stimulus(seed=1000, count=200)
    assert first != bench.stimulus(seed=1001, count=200)
    random_part = first[6:]
    clean = {(1 << count) - 1 for count in range(9)}
    assert all(pattern in clean for pattern in random_part[0::2])
    assert any(pattern not in clean for pattern in random_part[1::2])
    assert {bin(pattern).count("1") for pattern in random_part} == set(range(9))


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    with pytest.raises(bench.BenchError, match="not found"):
        bench.main([])


def test_crashed_simulation_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run_tool(["python3", "-c", "print('mismatches = 0'); raise SystemExit(3)"], tmp_path / "crash.log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no netlist"):
        bench.netlist_sources(tmp_path / "6_final.v")


def test_missing_cell_models_fail(tmp_path, monkeypatch):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module dwa; endmodule\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchError, match="no standard-cell model"):
        bench.netlist_sources(netlist)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bench.BenchError, match="PDK_ROOT"):
        bench.netlist_sources(netlist)
