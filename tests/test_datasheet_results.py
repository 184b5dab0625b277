"""The datasheet's results table: the worst value against each kind of
limit, and inputs it can't read."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_results", ROOT / "tools" / "datasheet_results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

CSV = "row,where,value,unit,netlist\n"


def test_worst_against_each_limit():
    for vals in ([2.0, 7.0], [7.0, 2.0]):
        assert results.worst(vals, None, 8.0) == 7.0         # a max: the largest
        assert results.worst(vals, 1.0, None) == 2.0         # a min: the smallest
    for vals in ([-0.9, 0.3], [0.3, -0.9]):
        assert results.worst(vals, -1.0, 1.0) == -0.9        # a band: nearest an edge
    with pytest.raises(results.ResultError):
        results.worst([], None, 1.0)


def test_values_by_corner(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(CSV + "pm,tt gsel=0,70,deg,x\npm,tt gsel=1,65,deg,x\npm,ff_hot gsel=0,80,deg,x\n")
    assert results.read_values(p) == {"pm": {"tt": [70.0, 65.0], "ff_hot": [80.0]}}


@pytest.mark.parametrize("text", [CSV + "pm,tt,abc,deg,x\n", CSV + "pm,tt,nan,deg,x\n",
                                  CSV + "pm,,1,deg,x\n", "a,b\n1,2\n"])
def test_garbled_values_fail(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    with pytest.raises(results.ResultError):
        results.read_values(p)


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultError, match="cannot read"):
        results.read_values(tmp_path / "values.csv")


def test_markers(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text(f"# d\n\n{results.BEGIN}\nold\n{results.END}\n\nafter\n")
    results.write(doc, ["| a |"], "From a run.")
    text = doc.read_text()
    assert "old" not in text and "| a |" in text and text.endswith("after\n")
    doc.write_text("# d\nno markers\n")
    with pytest.raises(results.ResultError, match="expected one"):
        results.write(doc, ["| a |"], "From a run.")
    assert doc.read_text() == "# d\nno markers\n"
