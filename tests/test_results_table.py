import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
SCRIPT = os.path.join(ROOT, "scripts", "results_table.py")
CONFIG = os.path.join("tests", "cases", "results_config.toml")
VALUES = os.path.join(HERE, "cases", "results_values.csv")


def run(values, config=CONFIG):
    return subprocess.run([sys.executable, SCRIPT, str(values), str(config)], capture_output=True, text=True, cwd=ROOT)


def rows(result):
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = cells[1:]
    return table


def test_known_table():
    table = rows(run(VALUES))
    assert table["delay"] == ["spec", "at most 5 ns", "1", "3", "2", "", "2 ns"]
    assert table["level"] == ["spec", "at least 1.7", "1.9", "1.8", "1.75", "", "0.05"]
    assert table["weight"][2:5] == ["0.2", "0.16", "0.24"]
    assert table["offset"] == ["own", "at most 8 mV", "", "2.5", "", "", "5.5 mV"]


def test_specification_rows_come_first():
    names = list(rows(run(VALUES)))
    assert names.index("offset") > max(names.index(name) for name in ("delay", "level", "weight"))


def test_weight_margin_is_to_the_nearer_limit():
    # 0.16 sits 0.01 above its minimum and 0.24 sits 0.01 under its maximum
    assert float(rows(run(VALUES))["weight"][6]) == 0.01


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_worst_in_both_orders(tmp_path):
    first = rows(run(write(tmp_path, ["delay,slow,4.0,ns,s", "delay,slow,1.0,ns,s"])))
    second = rows(run(write(tmp_path, ["delay,slow,1.0,ns,s", "delay,slow,4.0,ns,s"])))
    assert first["delay"][3] == second["delay"][3] == "4"
    low_first = rows(run(write(tmp_path, ["level,fast,1.71,,s", "level,fast,2.0,,s"])))
    low_second = rows(run(write(tmp_path, ["level,fast,2.0,,s", "level,fast,1.71,,s"])))
    assert low_first["level"][4] == low_second["level"][4] == "1.71"


def test_a_value_outside_gives_a_negative_margin(tmp_path):
    assert rows(run(write(tmp_path, ["delay,tt,6.5,ns,s"])))["delay"][6] == "-1.5 ns"


def test_missing_files_fail(tmp_path):
    assert run(tmp_path / "absent.csv").returncode != 0
    assert run(VALUES, tmp_path / "absent.toml").returncode != 0


def test_garbled_value_fails(tmp_path):
    result = run(write(tmp_path, ["delay,tt,fast,ns,s"]))
    assert result.returncode != 0 and "not a number" in result.stderr


def test_unknown_row_fails(tmp_path):
    result = run(write(tmp_path, ["density,tt,0.63,,s"]))
    assert result.returncode != 0 and "no configuration defines" in result.stderr


def test_empty_file_fails(tmp_path):
    assert run(write(tmp_path, [])).returncode != 0


def test_principal_rows_come_first_in_the_order_given():
    result = subprocess.run([sys.executable, SCRIPT, str(VALUES), CONFIG, "--first", "weight", "level"],
                            capture_output=True, text=True, cwd=ROOT)
    names = list(rows(result))
    assert names[:2] == ["weight", "level"]
    missing = subprocess.run([sys.executable, SCRIPT, str(VALUES), CONFIG, "--first", "sndr"],
                             capture_output=True, text=True, cwd=ROOT)
    assert missing.returncode != 0


def run_with_sources(*sources):
    return subprocess.run([sys.executable, SCRIPT, VALUES, CONFIG, "--source", *sources],
                          capture_output=True, text=True, cwd=ROOT)


def test_source_column_names_each_bench():
    benches = sorted({line.split('figure = "')[1].split(".")[0]
                      for name in (CONFIG, os.path.join("tests", "cases", "results.limits.toml"))
                      for line in open(os.path.join(ROOT, name)) if line.startswith("figure")})
    sources = [f"{bench}=made on {bench}" for bench in benches]
    table = rows(run_with_sources(*sources))
    assert table["offset"][1] == "made on bench"
    assert table["offset"][0] == "own" and table["offset"][2] == "at most 8 mV"


def test_a_bench_without_a_source_fails():
    result = run_with_sources("other=extracted")
    assert result.returncode != 0 and "no --source for bench" in result.stderr


def test_garbled_source_fails():
    result = run_with_sources("extracted")
    assert result.returncode != 0 and "not BENCH=LABEL" in result.stderr
