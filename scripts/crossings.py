#!/usr/bin/env python3
"""Run the blocks' shortest benches at the corner crossings, outside CI."""

import argparse
import datetime
import resource
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/poiseclk.toml")
OUT = Path("build/crossings")
BENCHES = ["phases", "bbpd"]

# Name, process, supply, temperature, resistors and capacitors
CROSSINGS = [
    ("ss_cold", "ss", 1.71, -40, "high"),
    ("ff_hot_low", "ff", 1.71, 105, "low"),
    ("ss_rc_low", "ss", 1.71, 105, "low"),
    ("ff_rc_high", "ff", 1.89, -40, "high"),
]

# Stretch rows with no bound, so that figures without a row of their own are recorded
RECORDED = [
    ("tuned_frequency", "phases.tuned_mhz", "MHz", "ring frequency at the band and code the phases deck chose"),
    ("bb_offset_nominal", "bbpd.offset_ps", "ps", "sampler offset without mismatch"),
]


def config_text():
    lines = [
        "# Corner crossings, written by scripts/crossings.py",
        f'include = "{CONFIG}"',
        'name = "poiseclk-crossings"',
    ]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += [
            "",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
        ]
    for name, figure, unit, about in RECORDED:
        lines += [
            "",
            "[[spec]]",
            f'name = "{name}"',
            f'figure = "{figure}"',
            f'unit = "{unit}"',
            "stretch = true",
            f'about = "{about}"',
        ]
    return "\n".join(lines) + "\n"


def table_rows(text, corner):
    """Rows of a sign-off table.md measured at one corner, as lists of cells."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or "Where" not in lines[0] or "Status" not in lines[0]:
        raise ValueError("not a sign-off table: header with Where and Status missing")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    where = header.index("Where")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"garbled table row: {line}")
        if cells[where] == corner:
            rows.append(cells)
    return header, rows


def run(config, bench, corner, out=OUT):
    folder = out / f"{bench}_{corner}"
    log = out / f"{bench}_{corner}.log"
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    started = datetime.datetime.now(datetime.timezone.utc)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    table = folder / "spec" / "table.md"
    if table.exists():
        header, rows = table_rows(table.read_text(), corner)
    else:
        header, rows = [], []
    return {
        "bench": bench, "corner": corner, "command": " ".join(command),
        "started": started.strftime("%Y-%m-%d %H:%M UTC"), "cpu_s": cpu,
        "exit": result.returncode, "header": header, "rows": rows,
    }


def summary(results, out=OUT):
    lines = ["| Bench | Crossing | Row | Worst | Unit | Status | Exit | CPU (s) | Started |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in results:
        missing = "no row measured"
        if entry["exit"] != 0:
            missing = f"run failed, see {out}/{entry['bench']}_{entry['corner']}.log"
        cells = [(row[entry["header"].index("Row")], row[entry["header"].index("Worst")],
                  row[entry["header"].index("Unit")], row[entry["header"].index("Status")])
                 for row in entry["rows"]] or [("", "", "", missing)]
        for row, worst, unit, status in cells:
            lines.append(f"| {entry['bench']} | {entry['corner']} | {row} | {worst} | {unit} | "
                         f"{status} | {entry['exit']} | {entry['cpu_s']:.0f} | {entry['started']} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", nargs="+", default=BENCHES)
    parser.add_argument("--corner", nargs="+", default=[name for name, *_ in CROSSINGS])
    parser.add_argument("--out", type=Path, default=OUT, help=f"run folder (default {OUT})")
    args = parser.parse_args()
    known = {name for name, *_ in CROSSINGS}
    unknown = set(args.corner) - known
    if unknown:
        parser.error(f"unknown crossing {', '.join(sorted(unknown))}")

    out = args.out
    out.mkdir(parents=True, exist_ok=True)
    config = out / "crossings.toml"
    config.write_text(config_text())

    results = []
    for corner in args.corner:
        for bench in args.bench:
            entry = run(config, bench, corner, out)
            print(f"{bench} at {corner}: exit {entry['exit']}, {len(entry['rows'])} rows, "
                  f"{entry['cpu_s']:.0f} s CPU", flush=True)
            results.append(entry)

    text = summary(results, out)
    (out / "summary.md").write_text(text)
    print(text)

    # Every failed run is listed above; the target still fails so that none goes unseen.
    failed = [f"{entry['bench']} at {entry['corner']}" for entry in results if entry["exit"] != 0]
    if failed:
        print("failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
