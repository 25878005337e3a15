"""The controller's SDC and the comparator row against the loop budget."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("loop_budget", ROOT / "flow" / "loop_budget.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sdc_follows_the_table():
    budget = generator()
    expected = budget.sdc(budget.load())
    assert (ROOT / "flow" / "ovecal_ctrl.sdc").read_text() == expected


def test_loop_closes():
    budget = generator()
    loop = budget.closure(budget.load())
    print(loop)
    assert loop["cmp_to_registers"] > 0
    assert loop["dac_margin"] >= 0


def test_comparator_row_is_the_table_limit():
    table = generator().load()
    configuration = tomllib.loads((ROOT / "signoff" / "ovecal.toml").read_text())
    rows = [row for row in configuration.get("spec", []) if row["name"] == "comparator_decision"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "comparator.decide_ns"
    assert rows[0]["max"] == pytest.approx(table["decision"]["comparator"])


def test_settling_is_the_dac_row_time():
    # the dac_settling row judges the top plates 5 ns after a bit edge
    table = generator().load()
    configuration = tomllib.loads((ROOT / "signoff" / "ovecal.toml").read_text())
    rows = [row for row in configuration.get("spec", []) if row["name"] == "dac_settling"]
    assert len(rows) == 1
    assert "5 ns after a bit edge" in rows[0]["about"]
    assert table["trial"]["dac_settling"] == pytest.approx(5.0)
