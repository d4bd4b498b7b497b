"""The drawn core against the implant enclosure rules that the kit's KLayout deck does not check.

tests/implant_enclosure.drc holds the rules; build/layout/sar_core.gds comes from make layout,
which make test runs before pytest. A missing layout, a KLayout error or a report without one
of the rules fails.
"""

import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/implant_enclosure.drc"
RULES = {"psd.5a", "nsd.5a", "implant"}


def implant_check(gds, report):
    """Runs the deck on gds and returns its items as (rule, value) pairs."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"KLayout failed:\n{run.stdout}\n{run.stderr}"
    tree = ET.parse(report).getroot()
    rules = {c.findtext("name") for c in tree.find("categories").findall("category")}
    assert rules == RULES, f"the report holds the rules {sorted(rules)}, not {sorted(RULES)}"
    items = []
    for item in tree.find("items").findall("item"):
        rule = item.findtext("category").strip("'")
        assert rule in RULES, f"an item of an unknown rule {rule}"
        items.append((rule, " ".join(v.text for v in item.iter("value"))))
    return items


def test_core_meets_the_implant_enclosure_rules(tmp_path):
    items = implant_check(ROOT / "build/layout/sar_core.gds", tmp_path / "core.lyrdb")
    assert items == [], "\n".join(f"{rule}: {value}" for rule, value in items)


def test_implant_check_finds_a_tap_at_the_row_ends(tmp_path):
    """tests/cases/row_end_tap_at_edge.patch runs the vss rail's tap to both ends of the row."""
    copy = tmp_path / "copy"
    for folder in ("layout", "blocks", "tests/cases"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["git", "apply", "tests/cases/row_end_tap_at_edge.patch"], cwd=copy, check=True)
    subprocess.run([sys.executable, "layout/sar_core.py"], cwd=copy, check=True, capture_output=True, timeout=300)
    items = implant_check(copy / "build/layout/sar_core.gds", tmp_path / "planted.lyrdb")
    assert [rule for rule, _ in items] == ["psd.5a", "psd.5a"], items
    (left, _), (right, _) = gdstk.read_gds(copy / "build/layout/sar_core.gds").top_level()[0].bounding_box()
    ends = sorted(float(value.split("(")[1].split(",")[0]) for _, value in items)
    assert ends == [round(left, 3), round(right, 3)], (ends, left, right)
