import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")
README = f"# x\n\n{results_table.BEGIN}\nold\n{results_table.END}\n\ntail\n"


def run(tmp_path, values="values.csv", report="drawn_report.json"):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "results_table.py"),
                           "--config", os.path.join(CASES, "config.toml"), "--values", os.path.join(CASES, values),
                           "--pending", os.path.join(CASES, "pending"), "--readme", str(readme), "--stamp", "test",
                           "--drawn-config", os.path.join(CASES, "drawn_config.toml"),
                           "--drawn-report", os.path.join(CASES, report),
                           "--drawn-values", os.path.join(CASES, "drawn_values.csv")],
                          capture_output=True, text=True, cwd=ROOT)
    return done, readme.read_text()


def row(text, name):
    return [cell.strip() for cell in next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split("|")[1:-1]]


def test_values_land_under_their_corners(tmp_path):
    done, text = run(tmp_path)
    assert done.returncode == 0, done.stderr
    header = row(text, "row")
    assert header[2:6] == ["tt", "ss", "ff", "ff temp=125.0"]
    spur = row(text, "spur")
    assert spur[1] == "≤ -42"
    assert spur[3:5] == ["-79.5", "-80.1"]                # ss, ff: not in file order
    low = row(text, "range_low")
    assert low[1] == "≥ 1.7"
    assert low[2:6] == ["", "1.61", "", "1.7"]
    assert row(text, "settle")[2] == "pending"
    assert text.startswith("# x\n") and text.endswith("tail\n") and "old" not in text


def test_samples_give_the_worst_in_both_orders(tmp_path):
    rows = [("mis", "cp.mismatch_pct", "≤ 3", "%", max), ("low", "vco.fout_min_ghz", "≥ 1.7", "GHz", min)]
    for order in ([1.2, 2.5], [2.5, 1.2]):
        values = {"mis": {"tt (worst sample)": [(value, "schematic") for value in order]},
                  "low": {"tt": [(1.8, "schematic")]}}
        text = results_table.table(rows, values, set(), "test")
        assert "2.5 (worst of 2 samples)" in row(text, "mis")
    values = {"low": {"tt (worst sample)": [(1.9, "schematic"), (1.75, "schematic")]}}
    assert "1.75 (worst of 2 samples)" in row(results_table.table(rows, values, set(), "test"), "low")


def test_garbled_and_missing_values_fail(tmp_path):
    done, text = run(tmp_path, "garbled.csv")
    assert done.returncode != 0 and "not a number" in done.stderr
    assert text == README
    done, _ = run(tmp_path, "absent.csv")
    assert done.returncode != 0 and "no such file" in done.stderr


def test_missing_markers_fail():
    with pytest.raises(results_table.TableError):
        results_table.splice("# no markers\n", "table")
    with pytest.raises(results_table.TableError):
        results_table.splice(f"{results_table.END}\n{results_table.BEGIN}\n", "table")


def test_source_column_names_the_extracted_cells(tmp_path):
    done, text = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert row(text, "row")[-1] == "source"
    assert row(text, "spur")[-1] == "schematic, cp extracted"     # the deck instantiates cp
    assert row(text, "range_low")[-1] == "schematic"              # its bench holds no drawn cell
    assert results_table.source_of("model", ["schematic"], ["cp", "bias"]) == "model (blocks: cp, bias extracted)"
    assert results_table.source_of("cp", ["layout"], ["cp", "bias"]) == "extracted layout"
    # the flow and bring-up benches simulate no netlist of the kit: neither is called schematic
    assert results_table.source_of("flow", ["configured"], []).startswith("routed logic")
    assert results_table.source_of("bringup", ["configured"], []).startswith("model")


def test_drawn_table_gives_area_wiring_and_worst_samples(tmp_path):
    done, text = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert row(text, "cp")[1:3] == ["33049", "1410"]
    assert row(text, "bias")[1:3] == ["12000", "311"]
    drawn = row(text, "mis_drawn")
    assert drawn[2:5] == ["2.5 (worst of 2 samples)", "2.7 (worst of 2 samples)", "0.9"]   # worst in both orders
    assert drawn[-1] == "extracted layout"


def test_drawn_report_missing_or_short_fails(tmp_path):
    done, text = run(tmp_path, report="drawn_report_short.json")
    assert done.returncode != 0 and "lacks its area or its wiring" in done.stderr
    assert text == README
    done, _ = run(tmp_path, report="absent.json")
    assert done.returncode != 0 and "no such file" in done.stderr
