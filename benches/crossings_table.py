"""doc/crossings.md from the run folders of make crossings.

Usage: python3 benches/crossings_table.py CONFIG RUN_FOLDER OUTPUT SAMPLES
(for example benches/crossings.toml build/crossings doc/crossings.md 0, SAMPLES as given to signoff sim)

Every figure and verdict is taken as signoff sim printed it in each run's log. The file is written
first, then the script exits 1 when a run crashed, left a row unmeasured or left no record.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")
SHORTENED = re.compile(r"^([A-Za-z_]\w*=\S+) and \d+ more$")
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
ROW_DETAIL = re.compile(r"^(\S+)(?: ([^(]*?))? \(([^)]*)\) at ")


def load_config(path):
    """The configuration with its includes, as lists of corners, cells, benches and rows."""
    merged = {"corner": [], "cell": [], "bench": [], "spec": []}
    own_corners = []
    root = Path(path).resolve().parent.parent

    def read(file, top):
        data = tomllib.loads(Path(file).read_text())
        if "include" in data:
            read(root / data["include"], False)
        for key in merged:
            merged[key].extend(data.get(key, []))
        if top:
            own_corners.extend(data.get("corner", []))

    read(path, True)
    return merged, own_corners


EXTRACTED = re.compile(r"^\* (\w+), extracted by the project$")


def extracted_cells(run_dir):
    """Cells that some run simulated from the project's extraction, by the headers of its cells.spice."""
    found = set()
    for path in Path(run_dir).glob("*/*/spec/*/*/cells.spice"):
        for line in path.read_text(errors="replace").splitlines():
            match = EXTRACTED.match(line)
            if match:
                found.add(match.group(1))
    return found


def netlist_sentence(run_dir, blocks):
    """What the runs simulated: the extraction of the cells whose headers say so, else the schematic."""
    named = sorted({cell for cells in blocks.values() for cell in cells})
    extracted = extracted_cells(run_dir)
    if not extracted:
        return "Every figure is from the schematic netlists"
    schematic = [cell for cell in named if cell not in extracted]
    sentence = f"Every figure is from the extraction of {listed(sorted(extracted))}"
    if schematic:
        sentence += f" and the schematic of {listed(schematic)}"
    return sentence + ", the netlists that signoff configured for each bench"


def log_figures(folder):
    """Every "name = number" line of the run's ngspice logs, shown as signoff shows them."""
    values = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LOG_FIGURE.match(line)
            if match:
                try:
                    values.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    continue
    shown = []
    for name, numbers in values.items():
        finite = [number for number in numbers if not math.isnan(number)]
        if len(finite) < len(numbers):
            shown.append((name, "nan"))
        elif min(finite) == max(finite):
            shown.append((name, f"{finite[0]:.5g}"))
        else:
            shown.append((name, f"{min(finite):.5g}..{max(finite):.5g}"))
    return shown


def read_run(log_path, rc_path, bench):
    """One run's figures, row verdicts and the faults that make it a crash."""
    run = {"figures": [], "rows": [], "faults": []}
    if not log_path.exists() or not rc_path.exists():
        run["faults"].append("no log or exit status")
        return run
    status = rc_path.read_text().strip()
    lines = log_path.read_text().splitlines()

    for line in lines:
        if line.startswith(bench + " ") and ": " in line:
            label, rest = line[len(bench) + 1:].split(": ", 1)
            items = rest.split(", ")
            shortened = SHORTENED.match(items[-1])
            if shortened:
                items[-1] = shortened.group(1)
            if not all(FIGURE.match(item) for item in items):
                run["faults"].append(rest)
            elif shortened:
                run["figures"] = log_figures(log_path.with_suffix(""))
                run["shortened"] = True
            else:
                run["figures"] += [tuple(item.split("=", 1)) for item in items]
        match = ROW.match(line)
        if match:
            run["rows"].append(match.groups())

    if not run["figures"] and not run["faults"]:
        run["faults"].append("no figure printed")
    for name, verdict, detail in run["rows"]:
        if verdict.startswith("not measured"):
            run["faults"].append(f"row {name} not measured: {detail}")
    missed = any(verdict.startswith("missed") for _, verdict, _ in run["rows"])
    if status not in ("0", "1"):
        run["faults"].append(f"signoff sim exited {status}")
    elif status == "1" and not missed and not run["faults"]:
        run["faults"].append("signoff sim exited 1 with no missed row")
    elif status == "0" and missed:
        run["faults"].append("signoff sim exited 0 with a missed row")
    return run


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def verdict_cell(run):
    if run["faults"]:
        return "**crashed**"
    if not run["rows"]:
        return "no row"
    missed = [name for name, verdict, _ in run["rows"] if not verdict.startswith("met")]
    if missed:
        return "**missed** " + ", ".join(missed)
    return f"met ({len(run['rows'])})"


def row_cell(verdict, detail):
    word = verdict.split(" on the ")[0]
    match = ROW_DETAIL.match(detail)
    if not match:
        return f"**{word}**"
    value, unit, _ = match.groups()
    text = f"{value} {unit}".strip() if unit else value
    return f"{word}, {text}" if word == "met" else f"**{word}**, {text}"


def limit_of(detail):
    match = ROW_DETAIL.match(detail)
    return match.group(3) if match else ""


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip().splitlines()[2])
    config_path, run_dir, out_path, samples = argv[1], Path(argv[2]), Path(argv[3]), argv[4]
    config, corners = load_config(config_path)
    if not corners:
        sys.exit(f"{config_path}: no corner of its own")
    commit_file = run_dir / "commit"
    commit = commit_file.read_text().strip() if commit_file.exists() else "unknown"

    # the benches that ran, in the configuration's order, and the blocks each judges
    blocks = {}
    for cell in config["cell"]:
        if "bench" in cell:
            blocks.setdefault(cell["bench"], []).append(cell["name"])
    benches = [b["name"] for b in config["bench"] if (run_dir / b["name"]).is_dir()]
    if not benches:
        sys.exit(f"{run_dir}: no run folder")

    runs = {}
    for bench in benches:
        for corner in corners:
            base = run_dir / bench / corner["name"]
            runs[bench, corner["name"]] = read_run(base.with_suffix(".log"), base.with_suffix(".rc"), bench)

    # conditions
    out = ["# Corner crossings", ""]
    out.append("This file is generated by benches/crossings_table.py from the run folders of `make crossings`. "
               "Do not edit it.")
    out.append("")
    out.append("The sign-off corners hold process, supply, temperature and passives at matching extremes. "
               "The conditions below cross them, and each block's own bench was run once at each. "
               "The conditions are defined in benches/crossings.toml, which adds them to the sign-off "
               f"configuration and changes nothing else. {netlist_sentence(run_dir, blocks)}, "
               "as signoff sim printed it (where signoff shortened its line, all are read from the run's "
               "ngspice log), and every verdict is signoff's own against the sign-off rows. "
               f"The runs were made at commit {commit} with `--samples {samples}`, and each has its folder "
               f"and log under {run_dir}/BENCH/CONDITION.")
    out.append("")
    out.append("| Condition | Process | Supply (V) | Temperature (°C) | Resistors, capacitors, HBT |")
    out.append("|---|---|---|---|---|")
    for corner in corners:
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    out.append("")
    swept = [row["name"] for row in config["spec"] if "at" in row and row["figure"].split(".")[0] in benches]
    if swept:
        out.append(f"The rows {listed(swept)} sweep supply and temperature at every sign-off corner. "
                   "At a crossing their bench was run at the condition's own supply and temperature alone.")
        out.append("")
    sampled = [row["name"] for row in config["spec"]
               if "samples" in row and row["figure"].split(".")[0] in benches]
    if samples == "0" and sampled:
        out.append(f"With `--samples 0` the rows judged on mismatch samples ({listed(sampled)}) are left out, "
                   "and their bench prints the figures of one run without mismatch.")
        out.append("")

    # verdicts
    out += ["## Verdicts", ""]
    out.append("A count of met rows, the rows missed, or a crash (a run that ended without its figures or "
               "left a row unmeasured). The benches run the blocks named under them.")
    out.append("")
    out.append("| Condition | " + " | ".join(f"{b} ({', '.join(blocks.get(b, []))})" for b in benches) + " |")
    out.append("|---|" + "---|" * len(benches))
    for corner in corners:
        cells = [verdict_cell(runs[bench, corner["name"]]) for bench in benches]
        out.append(f"| {corner['name']} | " + " | ".join(cells) + " |")
    out.append("")

    # figures, bench by bench
    out += ["## Figures", ""]
    for bench in benches:
        names = [corner["name"] for corner in corners]
        out += [f"### {bench}", ""]
        out.append("| Figure | Limit | " + " | ".join(names) + " |")
        out.append("|---|---|" + "---|" * len(names))
        row_names, limits = [], {}
        for name in names:
            for row, _, detail in runs[bench, name]["rows"]:
                if row not in row_names:
                    row_names.append(row)
                limits.setdefault(row, limit_of(detail))
        for row in row_names:
            cells = []
            for name in names:
                found = [row_cell(v, d) for r, v, d in runs[bench, name]["rows"] if r == row]
                cells.append(found[0] if found else "")
            out.append(f"| row {row} | {limits[row]} | " + " | ".join(cells) + " |")
        figure_names = []
        for name in names:
            for figure, _ in runs[bench, name]["figures"]:
                if figure not in figure_names:
                    figure_names.append(figure)
        for figure in figure_names:
            cells = []
            for name in names:
                values = [v for f, v in runs[bench, name]["figures"] if f == figure]
                cells.append(values[0] if values else "")
            out.append(f"| {figure} | | " + " | ".join(cells) + " |")
        out.append("")
        for name in names:
            for fault in runs[bench, name]["faults"]:
                out.append(f"- {name}: {fault}")
        if any(runs[bench, name]["faults"] for name in names):
            out.append("")

    out_path.write_text("\n".join(out).rstrip() + "\n")

    crashed = [f"{bench}/{name}" for (bench, name), run in runs.items() if run["faults"]]
    if crashed:
        print(f"crossings: {len(crashed)} runs crashed or left no record: {' '.join(crashed)}", file=sys.stderr)
        return 1
    print(f"crossings: {len(runs)} runs recorded in {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
