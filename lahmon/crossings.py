"""Run each block's bench once at the crossings and write doc/crossings.rst."""

import datetime
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
CORES = 4

BLOCK_BENCHES = ["ota1_ac", "ota2_ac", "dac_sw", "comp", "rzlogic", "offset", "mod_dc"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingError(Exception):
    pass


@dataclass
class Case:
    name: str
    title: str
    options: list
    benches: list
    rows_bind: bool  # false for characterisation of the host's inputs


CASES = [
    Case("ff_hot_low_supply", "ff transistors at 85 C and 1.62 V, res and cap low",
         ["--corner", "ff_hot_low_supply"], BLOCK_BENCHES, True),
    Case("ss_cold_fast_rc", "ss transistors at -40 C and 1.62 V, res and cap low",
         ["--corner", "ss_cold_fast_rc"], BLOCK_BENCHES, True),
    Case("ff_hot_slow_rc", "ff transistors at 85 C and 1.98 V, res and cap high",
         ["--corner", "ff_hot_slow_rc"], BLOCK_BENCHES, True),
    Case("ibias_4ua", "tt with ibias at 4 uA", ["--corner", "tt", "--at", "bias_current=4e-6"],
         ["ota1_ac", "ota2_ac", "mod_dc"], False),
    Case("ibias_6ua", "tt with ibias at 6 uA", ["--corner", "tt", "--at", "bias_current=6e-6"],
         ["ota1_ac", "ota2_ac", "mod_dc"], False),
    Case("duty_48", "tt with a 48 % clock duty", ["--corner", "tt", "--at", "duty=0.48"], ["mod_dc"], False),
    Case("duty_52", "tt with a 52 % clock duty", ["--corner", "tt", "--at", "duty=0.52"], ["mod_dc"], False),
]


# SIGN-OFF TABLES

def read_table(path):
    """Rows of the table.md that signoff sim leaves, as dicts keyed by TABLE_HEADER."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no table at {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise CrossingError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise CrossingError(f"{path}: not a table row: {line}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}: {len(cells)} cells in: {line}")
        row = dict(zip(TABLE_HEADER, cells))
        if not row["Worst"] or not row["Status"]:
            raise CrossingError(f"{path}: no figure for the row {row['Row']}")
        rows.append(row)
    if not rows:
        raise CrossingError(f"{path}: the table has no rows")
    return rows


def run_case(case, root="."):
    out = OUT / case.name
    command = ["signoff", "sim", CONFIG, *case.benches, *case.options, "--samples", "0",
               "-j", str(CORES), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(root) / OUT).mkdir(parents=True, exist_ok=True)
    (Path(root) / OUT / f"{case.name}.log").write_text(result.stdout + result.stderr)
    # signoff sim exits with 1 when a row is missed, and a missed row is a result here.
    if result.returncode not in (0, 1):
        raise CrossingError(f"{case.name}: signoff sim exited with {result.returncode}")
    rows = read_table(Path(root) / out / "spec" / "table.md")
    if result.returncode == 1 and not any(row["Status"].startswith("missed") for row in rows):
        raise CrossingError(f"{case.name}: signoff sim exited with 1 and no row was missed")
    return rows


# DOCUMENT

def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Figure",
             "     - Where", "     - Status"]
    for row in rows:
        figure = f"{row['Worst']} {row['Unit']}".strip()
        lines += [f"   * - {row['Row']}", f"     - {row['Limit']}", f"     - {figure}",
                  f"     - {row['Where']}", f"     - {row['Status']}"]
    return lines


def write_doc(results, commit, day, path=DOC):
    lines = ["Crossings", "=========", "",
             f"These tables were written by ``make crossings`` at commit {commit} on {day}. Each case ran the",
             "block benches named below once through ``signoff sim`` on the configuration in",
             "crossings/crossings.toml, with the netlists that signoff/lahmon.toml names (the drawn cells",
             "extracted). The status column is signoff's own. Mismatch samples were left out (``--samples 0``),",
             "so the trimmed-offset rows are not run here. The OTA supply-current rows and the power row are",
             "budgets at the typical corner only, so their status at another crossing is for information.", ""]
    for case, rows, error in results:
        lines += [case.title, "-" * len(case.title), ""]
        kind = "The specification's rows apply here." if case.rows_bind else \
            "This case characterises the host's input, and its rows are not held to their limits."
        lines += [f"Benches: {', '.join(case.benches)}. {kind}", ""]
        if error:
            lines += [f"The run failed: {error}.", ""]
        else:
            lines += rst_table(rows) + [""]
    Path(path).write_text("\n".join(lines))


def main(root="."):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise CrossingError("no git commit to name")
    day = datetime.date.today().isoformat()
    results = []
    failed = False
    for case in CASES:
        try:
            results.append((case, run_case(case, root), None))
        except CrossingError as error:
            results.append((case, [], str(error)))
            failed = True
    write_doc(results, commit, day, Path(root) / DOC)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
