import json
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
# the kit's main rules, as flow/run.sh runs them
DRC_DECKS = ("main",)


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def slack(text, kind):
    # OpenSTA's report_worst_slack: "worst slack max 0.1234" (setup) or "min" (hold)
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"worst slack {kind} is not a number: {values[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"worst slack {kind} is {values[0]}: no constrained path")
    return value


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' report_worst_slack outputs."""
    if not reports:
        raise ReportError("no corner reported")
    setup = min(slack(text, "max") for text in reports)
    hold = min(slack(text, "min") for text in reports)
    return setup, hold


def unchecked(text):
    """check_setup's complaints: unclocked registers, unconstrained endpoints, loops and the like."""
    return [line for line in text.splitlines() if line.strip()]


def drc_markers(text):
    """Markers in a KLayout report database (.lyrdb), by rule."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database unreadable: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise ReportError("not a KLayout report database")
    items = database.find("items")
    if items is None:
        raise ReportError("DRC database has no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        try:
            multiplicity = int(item.findtext("multiplicity") or 1)
        except ValueError:
            raise ReportError(f"marker of {rule} has a garbled multiplicity") from None
        counts[rule] = counts.get(rule, 0) + multiplicity
    return counts


def entries(text):
    """The nested entries KEY(token token ... child child) of a KLayout database, as (key, tokens, children)."""
    tokens = re.findall(r"'(?:[^'\\]|\\.)*'|[A-Za-z]+\(|\(\)|\(|\)|[^\s()']+", text)
    stack = [("", [], [])]
    for token in tokens:
        if token.endswith("(") and token != "(":
            stack.append((token[:-1], [], []))
        elif token == ")":
            if len(stack) == 1:
                raise ReportError("LVS database garbled: unbalanced parentheses")
            entry = stack.pop()
            stack[-1][2].append(entry)
        elif token == "(":
            raise ReportError("LVS database garbled: a bare parenthesis")
        else:
            stack[-1][1].append(token)
    if len(stack) != 1:
        raise ReportError("LVS database truncated: unclosed entries")
    return stack[0][2]


# statuses of the cross-reference: 1 match, W match with a warning, 0 mismatch, X no match, S skipped
MATCHED = ("1", "W")


def lvs_errors(text):
    """Unmatched nets, pins, devices and subcircuits in a KLayout LVS database (.lvsdb).

    A circuit that failed with none of these counts once."""
    if not text.startswith("#%lvsdb-klayout"):
        raise ReportError("not a KLayout LVS database")
    xref = re.search(r"^Z\(", text, re.MULTILINE)
    if xref is None:
        raise ReportError("LVS database has no cross-reference: the comparison did not run")
    circuits = entries(text[xref.start():])[0][2]
    if not circuits:
        raise ReportError("LVS cross-reference holds no circuit")
    errors = 0
    for key, tokens, children in circuits:
        if key != "X" or len(tokens) < 3:
            raise ReportError(f"LVS cross-reference entry {key}({' '.join(tokens)}) is not a circuit pair")
        inner = [entry for child in children if child[0] == "Z" for entry in child[2]]
        failed = sum(1 for _, fields, _ in inner if len(fields) < 3 or fields[2] not in MATCHED)
        errors += failed if failed else int(tokens[2] not in MATCHED)
    return errors


def floorplan(text):
    """Die, core and cell areas (um2) and the cells' share of the core (%) from the flow's final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"flow metrics unreadable: {error}") from None
    keys = {"die_area_um2": "finish__design__die__area", "core_area_um2": "finish__design__core__area",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "utilisation_pct": "finish__design__instance__utilization__stdcell"}
    missing = [key for key in keys.values() if not isinstance(metrics.get(key), (int, float))]
    if missing:
        raise ReportError(f"flow metrics lack {', '.join(missing)}")
    figures = {name: float(metrics[key]) for name, key in keys.items()}
    figures["utilisation_pct"] *= 100
    return figures


def run(out):
    subprocess.run([str(ROOT / "flow/run.sh"), str(out)], check=True)


def measure(out):
    reports = [read(out / f"sta/{corner}.slack") for corner in CORNERS]
    for corner in CORNERS:
        complaints = unchecked(read(out / f"sta/{corner}.check"))
        if complaints:
            raise ReportError(f"check_setup at {corner}: " + "; ".join(complaints[:5]))
    setup, hold = worst_slacks(reports)

    markers = {}
    for deck in DRC_DECKS:
        found = sorted((out / "drc").glob(f"*_{deck}.lyrdb"))
        if len(found) != 1:
            raise ReportError(f"expected one {deck} DRC database in {out / 'drc'}, found {len(found)}")
        for rule, count in drc_markers(read(found[0])).items():
            markers[rule] = markers.get(rule, 0) + count
    for rule, count in sorted(markers.items()):
        print(f"drc: {rule}: {count}", file=sys.stderr)

    lvsdb = sorted((out / "lvs").glob("*.lvsdb"))
    if len(lvsdb) != 1:
        raise ReportError(f"expected one LVS database in {out / 'lvs'}, found {len(lvsdb)}")
    errors = lvs_errors(read(lvsdb[0]))

    areas = floorplan(read(out / "logs/ihp-sg13g2/rr_ctrl/base/6_report.json"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {sum(markers.values())}")
    print(f"lvs_errors = {errors}")
    for name, value in areas.items():
        print(f"{name} = {value:.1f}")
    sys.stdout.flush()


def main(args):
    out = Path(args[0] if args else "build/flow").resolve()
    run(out)
    measure(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ReportError, subprocess.CalledProcessError, OSError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
