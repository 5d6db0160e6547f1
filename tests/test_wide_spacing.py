import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "wide_spacing.py")

# The kit's values of M1.e, M1.f, Mn.e and Mn.f: space, width, run
RULES = {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
         "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0}
METAL1, METAL3, METAL5 = (8, 0), (30, 0), (67, 0)


def write_rules(path, rules=RULES):
    path.write_text(json.dumps({"drc_rules": rules}))
    return path


def write_layout(path, boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"block{index}")
        for layer, box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(tmp_path, boxes, rules=RULES):
    layout = write_layout(tmp_path / "block.gds", boxes)
    return subprocess.run([sys.executable, SCRIPT, str(layout), "--rules", str(write_rules(tmp_path / "rules.json", rules))],
                          capture_output=True, text=True)


def counts(result):
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("block0 "):
            rule, rest = line[len("block0 "):].split(": ", 1)
            found[rule] = int(rest.split()[0])
    assert len(found) == 10, result.stdout + result.stderr
    return found


def plates(gap, left_width=15.34, right_width=15.34, height=16.69, layer=METAL5):
    return [(layer, (0, 0, left_width, height)),
            (layer, (left_width + gap, 0, left_width + gap + right_width, height))]


def test_known_answer_metal5_plates(tmp_path):
    # Two cap_cmim lower plates, 15.34 um wide, 0.26 um apart over 16.69 um: one M5.f place
    result = run(tmp_path, plates(0.26))
    assert result.returncode == 1
    found = counts(result)
    assert found["M5.f"] == 1
    assert sum(found.values()) == 1
    assert "M5.f: 1 under 0.6 um" in result.stdout
    assert "(15.47, 8.35)" in result.stdout
    assert "M5.f: 1 under" in result.stdout and "(no Metal3 shapes)" in result.stdout


@pytest.mark.parametrize("gap, expected", [(0.6, 0), (0.59, 1), (0.4, 1), (0.31, 1), (0.7, 0)])
def test_space_limit(tmp_path, gap, expected):
    # 0.6 um is legal; 0.4 and 0.31 um catch a halved limit
    result = run(tmp_path, plates(gap))
    assert counts(result)["M5.f"] == expected
    assert result.returncode == (1 if expected else 0)


@pytest.mark.parametrize("height, expected", [(10.5, 1), (9.5, 0), (20.5, 1)])
def test_run_limit(tmp_path, height, expected):
    assert counts(run(tmp_path, plates(0.3, height=height)))["M5.f"] == expected


@pytest.mark.parametrize("left, right, expected", [(10.5, 1.0, 1), (1.0, 10.5, 1), (9.9, 9.9, 0), (9.9, 1.0, 0)])
def test_one_wide_line_is_enough_in_either_order(tmp_path, left, right, expected):
    found = counts(run(tmp_path, plates(0.3, left_width=left, right_width=right, height=12.0)))
    assert found["M5.f"] == expected
    # a 0.3 um space is legal under M5.e (0.24 um)
    assert found["M5.e"] == 0


@pytest.mark.parametrize("line_start, expected", [(0.0, 1), (3.0, 0)])
def test_wide_part_of_a_longer_edge(tmp_path, line_start, expected):
    # A 12 um square whose right edge runs on as a 1 um arm to 40 um, beside a 1 um line 0.3 um
    # away from line_start to 40 um. The merged edge is 40 um long and its middle lies on the
    # arm; the square faces the line over 12 um (a place) or over 9 um (none).
    boxes = [(METAL5, (0, 0, 12.0, 12.0)), (METAL5, (11.0, 12.0, 12.0, 40.0)),
             (METAL5, (12.3, line_start, 13.3, 40.0))]
    assert counts(run(tmp_path, boxes))["M5.f"] == expected


def test_layer_and_rule_named(tmp_path):
    # Metal3: 0.5 um lines 0.23 um apart over 2 um break M3.e (0.24 um) only
    boxes = [(METAL3, (0, 0, 0.5, 2.0)), (METAL3, (0.73, 0, 1.23, 2.0))]
    found = counts(run(tmp_path, boxes))
    assert found["M3.e"] == 1
    assert sum(found.values()) == 1
    # Metal1: the same lines meet M1.e (0.22 um)
    found = counts(run(tmp_path, [(METAL1, box) for _, box in boxes]))
    assert sum(found.values()) == 0


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.gds"),
                             "--rules", str(write_rules(tmp_path / "rules.json"))], capture_output=True, text=True)
    assert result.returncode == 2
    assert "no layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = subprocess.run([sys.executable, SCRIPT, str(garbled),
                             "--rules", str(write_rules(tmp_path / "rules.json"))], capture_output=True, text=True)
    assert result.returncode == 2


def test_two_top_cells_fail(tmp_path):
    layout = write_layout(tmp_path / "two.gds", plates(0.26), tops=2)
    result = subprocess.run([sys.executable, SCRIPT, str(layout),
                             "--rules", str(write_rules(tmp_path / "rules.json"))], capture_output=True, text=True)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr


@pytest.mark.parametrize("rules", [{k: v for k, v in RULES.items() if k != "Mn_f_cr"},
                                   dict(RULES, Mn_f="wide"), dict(RULES, Mn_f=0)])
def test_incomplete_rules_fail(tmp_path, rules):
    result = run(tmp_path, plates(0.26), rules)
    assert result.returncode == 2
    assert "Mn" in result.stderr


def test_unreadable_rules_fail(tmp_path):
    bad = tmp_path / "rules.json"
    bad.write_text("{drc_rules: ")
    layout = write_layout(tmp_path / "block.gds", plates(0.26))
    result = subprocess.run([sys.executable, SCRIPT, str(layout), "--rules", str(bad)], capture_output=True, text=True)
    assert result.returncode == 2
