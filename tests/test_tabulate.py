# ------------------------------------------------------------------------
# test_tabulate.py  known answers for the crossing table
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """
[[corner]]
name    = "hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "cold"
process = "sf"
vdd     = 1.62
temp    = -40

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 15
about  = "stage gain"

[[spec]]
name   = "settle"
figure = "amp.t_ns"
max    = 200
about  = "settling time"
"""

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")


def write_run(out, corner, bench, lines):
    folder = out / corner / bench / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(HEADER + "".join(line + "\n" for line in lines))


def run(tmp_path, corners):
    config = tmp_path / "amp.toml"
    config.write_text(CONFIG)
    doc = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, str(ROOT / "crossings/tabulate.py"), str(config),
                             str(tmp_path / "out"), str(doc)] + corners + ["--", "amp"],
                            capture_output=True, text=True)
    return result.returncode, doc.read_text() if doc.exists() else ""


def cells(text, name):
    lines = text.splitlines()
    start = len(lines) - 1 - lines[::-1].index("   * - %s" % name)
    return [line.strip()[2:] for line in lines[start + 1:start + 5]]


def test_met_and_missed_rows(tmp_path):
    write_run(tmp_path / "out", "hot", "amp",
              ["| stage gain | at least 15 | 18.1 | dB | hot | 18.1 | 18.1 | met on the schematic |",
               "| settling time | at most 200 | 250 | ns | hot | 250 | 250 | missed on the schematic |"])
    write_run(tmp_path / "out", "cold", "amp",
              ["| stage gain | at least 15 | 14.2 | dB | cold | 14.2 | 14.2 | missed on the schematic |",
               "| settling time | at most 200 | 120 | ns | cold | 120 | 120 | met on the schematic |"])
    code, text = run(tmp_path, ["hot", "cold"])
    assert code == 0
    assert cells(text, "gain") == ["at least 15", "dB", "18.1", "14.2 (missed on the schematic)"]
    assert cells(text, "settle") == ["at most 200", "ns", "250 (missed on the schematic)", "120"]


def test_missing_run_is_no_result_and_fails(tmp_path):
    write_run(tmp_path / "out", "hot", "amp",
              ["| stage gain | at least 15 | 18.1 | dB | hot | 18.1 | 18.1 | met on the schematic |"])
    code, text = run(tmp_path, ["hot", "cold"])
    assert code != 0
    assert cells(text, "gain")[2:] == ["18.1", "no result"]
    assert "- amp at cold" in text


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path / "out", "hot", "amp", ["| stage gain | at least 15 | 18.1 | dB |"])
    code, text = run(tmp_path, ["hot"])
    assert code != 0 and text == ""


def test_unknown_row_fails(tmp_path):
    write_run(tmp_path / "out", "hot", "amp",
              ["| output swing | at least 1 | 1.2 | V | hot | 1.2 | 1.2 | met on the schematic |"])
    code, text = run(tmp_path, ["hot"])
    assert code != 0 and text == ""


def test_empty_table_is_no_result_and_fails(tmp_path):
    write_run(tmp_path / "out", "hot", "amp", [])
    code, text = run(tmp_path, ["hot"])
    assert code != 0 and "- amp at hot" in text


def test_crossings_are_described(tmp_path):
    write_run(tmp_path / "out", "hot", "amp",
              ["| stage gain | at least 15 | 18.1 | dB | hot | 18.1 | 18.1 | met on the schematic |"])
    write_run(tmp_path / "out", "cold", "amp",
              ["| stage gain | at least 15 | 17.9 | dB | cold | 17.9 | 17.9 | met on the schematic |"])
    code, text = run(tmp_path, ["hot", "cold"])
    assert code == 0
    assert cells(text, "hot") == ["ss", "1.62 V", "85 °C", "res high, cap high"]
    assert cells(text, "cold") == ["sf", "1.62 V", "-40 °C", "typical"]


def test_unknown_crossing_fails(tmp_path):
    write_run(tmp_path / "out", "warm", "amp",
              ["| stage gain | at least 15 | 18.1 | dB | warm | 18.1 | 18.1 | met on the schematic |"])
    code, text = run(tmp_path, ["warm"])
    assert code != 0 and text == ""
