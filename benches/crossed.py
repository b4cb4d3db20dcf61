#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# crossed.py  Block benches at crossed corners, as RST
# -----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossed.toml"
WORKERS = 2


class CrossedError(Exception):
    pass


# -----------------------------------------------------------------------------
# Benches and crossings
# -----------------------------------------------------------------------------
# The cheapest bench whose rows judge each block. No row judges the bleed
# alone, so it goes with the main driver on the headroom bench, whose rows
# rest on the TXP mean that the bleed holds.

BENCHES = [
    ("serializer",          ("ser8to2",)),
    ("swing_cml_mux2",      ("cml_mux2",)),
    ("swing_ck8_buffer",    ("ck8_buffer",)),
    ("swing_main_replica",  ("main_replica",)),
    ("swing_predriver",     ("predriver",)),
    ("txp_headroom",        ("main_driver", "bleed")),
    ("swing_bias",          ("bias",)),
    ("swing_edge_detector", ("edge_detector",)),
    ("delayer",             ("delayer",)),
    ("swing_pg_offset",     ("pg_offset",)),
    ("swing_pulse_switch",  ("pulse_switch",)),
    ("mirror_pulse",        ("pmos_mirror",)),
]

# The two longest go first, so that the short ones fill the other worker.
FIRST = ("txp_headroom", "serializer")


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    heading: tuple
    corner: str
    at: tuple = ()

    @property
    def label(self):
        """The point as signoff names it in its row lines."""
        return " ".join([self.corner, *self.at])


# The supply crossings move a locked corner's vdd. The passive crossings are
# corners of the configuration, because --at cscale is refused by every deck
# that never writes {cscale} itself.
CROSSINGS = [
    Crossing("ss_cold_vdd_high", ("ss 0 C", "0.735 V", "RC +15 %"), "ss_cold", ("vdd=0.735",)),
    Crossing("ff_hot_vdd_low",   ("ff 85 C", "0.665 V", "RC -15 %"), "ff_hot", ("vdd=0.665",)),
    Crossing("ff_cold_rc_high",  ("ff 0 C", "0.735 V", "RC +15 %"), "ff_cold_rc_high"),
    Crossing("ff_hot_rc_high",   ("ff 85 C", "0.735 V", "RC +15 %"), "ff_hot_rc_high"),
    Crossing("ss_cold_rc_low",   ("ss 0 C", "0.665 V", "RC -15 %"), "ss_cold_rc_low"),
    Crossing("ss_hot_rc_low",    ("ss 85 C", "0.665 V", "RC -15 %"), "ss_hot_rc_low"),
]


# -----------------------------------------------------------------------------
# Rows of the configuration
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str = ""
    low: float = None
    high: float = None

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "none"


def config_rows(path, root=ROOT, seen=()):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = Path(path)
    if path in seen:
        raise CrossedError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"{path}: {error}") from error
    included = data.get("include", [])
    rows = []
    for other in [included] if isinstance(included, str) else included:
        rows += config_rows(root / other, root, (*seen, path))
    for entry in data.get("spec", []):
        if "name" not in entry:
            raise CrossedError(f"{path}: a [[spec]] row has no name")
        bench, _, _ = entry.get("figure", "").partition(".")
        rows.append(Row(entry["name"], bench, entry.get("unit", ""), entry.get("min"), entry.get("max")))
    return rows


# -----------------------------------------------------------------------------
# signoff sim output
# -----------------------------------------------------------------------------

ROW_LINE = re.compile(r"row (\w[\w.+-]*), (met|missed|measured|not measured)(?: on the schematic)?: (.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclasses.dataclass
class Verdict:
    status: str
    value: float = None
    detail: str = ""


def parse_output(text, label):
    """Row verdicts from one signoff sim run at the point named label."""
    verdicts = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        found = ROW_LINE.fullmatch(line.strip())
        if not found:
            raise CrossedError(f"unread row line: {line.strip()}")
        name, status, detail = found.groups()
        if name in verdicts:
            raise CrossedError(f"row {name} is printed twice")
        if status == "not measured":
            verdicts[name] = Verdict(status, None, detail)
            continue
        number = NUMBER.match(detail)
        if not number:
            raise CrossedError(f"row {name} has no figure: {detail}")
        where = re.search(r"\) at (.+?)(?:;|$)", detail)
        if not where or where.group(1) != label:
            raise CrossedError(f"row {name} ran at {where.group(1) if where else 'no point'}, not at {label}")
        verdicts[name] = Verdict(status, float(number.group()), detail)
    return verdicts


def run_error(text):
    """The line that says why a run gave no rows, or ""."""
    for line in reversed(text.strip().splitlines()):
        if line.startswith("SIGNOFF ERROR") or "runs failed" in line or "error" in line.lower():
            return line.strip()
    return ""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    bench: str
    crossing: Crossing
    folder: Path
    code: int = None
    cpu_s: float = 0.0
    verdicts: dict = dataclasses.field(default_factory=dict)
    error: str = ""


def command(run):
    words = ["signoff", "sim", CONFIG, run.bench, "--corner", run.crossing.corner,
             "--schematic", "-j", "1", "--out", str(run.folder / "signoff")]
    for change in run.crossing.at:
        words += ["--at", change]
    return words


def simulate(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    log = run.folder / "sim.log"
    with open(log, "w") as out:
        process = subprocess.Popen(command(run), cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)

        # wait4 gives this run's own CPU, ngspice included, while the other
        # worker's run goes on.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = run.code = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    return judge(run, log.read_text(errors="replace"))


def reread(run):
    """An earlier run's verdicts from its log."""
    log = run.folder / "sim.log"
    if not log.is_file():
        raise CrossedError(f"{log} is missing, so {run.bench} at {run.crossing.name} was never run there")
    return judge(run, log.read_text(errors="replace"))


def judge(run, text):
    try:
        run.verdicts = parse_output(text, run.crossing.label)
    except CrossedError as error:
        run.error = str(error)
    if not run.verdicts and not run.error:
        run.error = run_error(text) or f"signoff sim exited with {run.code} and printed no row"
    return run


def schedule(runs_folder, benches, crossings):
    runs = [Run(bench, crossing, runs_folder / bench / crossing.name) for bench in benches for crossing in crossings]
    return sorted(runs, key=lambda run: run.bench not in FIRST)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def figure(value):
    return f"{value:.4g}"


def cell(run, row):
    """pass, the figure with miss, a report row's figure, or why there is none."""
    if run.error and row.name not in run.verdicts:
        return "error"
    verdict = run.verdicts.get(row.name)
    if verdict is None:
        return "no result"
    if verdict.status == "not measured":
        return "no value"
    if verdict.status == "measured":
        return figure(verdict.value)
    if verdict.status == "met":
        return "pass"
    return f"{figure(verdict.value)} miss"


def shortened(detail):
    """A verdict without its log paths and signoff's run count."""
    detail = detail.split("; see ")[0]
    return re.sub(r"^\d+ of \d+ runs gave no value: at [^,]+, ", "", detail)


def failures(runs, rows):
    """One line for each row and crossing that missed or gave nothing."""
    lines = []
    for run in runs:
        if run.error:
            lines.append(f"``{run.bench}`` at {run.crossing.name} gave no rows: {shortened(run.error)}")
            continue
        for row in rows:
            if row.bench != run.bench:
                continue
            verdict = run.verdicts.get(row.name)
            if verdict is None:
                lines.append(f"``{row.name}`` at {run.crossing.name} was not printed")
            elif verdict.status in ("missed", "not measured"):
                lines.append(f"``{row.name}`` at {run.crossing.name}: {shortened(verdict.detail)}")
    return lines


def simple_table(header, body):
    """An RST simple table. A header cell may hold several lines."""
    columns = len(header)
    height = max(len(cell) for cell in header)
    header_lines = [[cell[k] if k < len(cell) else "" for cell in header] for k in range(height)]
    widths = [max(len(line[c]) for line in header_lines + body) for c in range(columns)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, *map(line, header_lines), rule, *map(line, body), rule])


def tree_state(tree):
    """Commit and uncommitted files of the tree that the copy was taken from."""
    try:
        commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossedError(f"{tree} gives no commit: {error}") from error
    changed = [line[3:] for line in status.splitlines() if line.strip()]
    return commit, changed


def write_tree(path, commit, changed):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join([f"commit {commit}\n", *(f"changed {name}\n" for name in changed)]))


def read_tree(path):
    """The commit and changed files that write_tree kept beside the runs."""
    if not path.is_file():
        raise CrossedError(f"{path} is missing, so the runs name no commit")
    commit, changed = None, []
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key == "commit" and value and commit is None:
            commit = value
        elif key == "changed" and value:
            changed.append(value)
        else:
            raise CrossedError(f"{path}: unread line: {line}")
    if commit is None:
        raise CrossedError(f"{path} names no commit")
    return commit, changed


def render(runs, rows, crossings, benches, commit, changed):
    by_key = {(run.bench, run.crossing.name): run for run in runs}
    header = [("Block",), ("Row",), ("Limit",), *(crossing.heading for crossing in crossings)]
    body = []
    for bench, blocks in benches:
        # A blank first cell would continue the row above in a simple table
        for row in (row for row in rows if row.bench == bench):
            limit = f"{row.limit} {row.unit}" if row.limit != "none" else f"report ({row.unit})" if row.unit else "report"
            body.append([", ".join(blocks), row.name, limit, *(cell(by_key[bench, crossing.name], row) for crossing in crossings)])

    tree = f"commit {commit}"
    if changed:
        tree += " with uncommitted changes to " + ", ".join(f"``{path}``" for path in changed)
    text = [
        ".. Generated by benches/crossed.py from signoff sim runs; rerun it rather than edit this.",
        "",
        f"The table below holds the rows of each block's cheapest bench at six crossed corners, against their "
        f"limits at the locked corners, from schematic runs of ``benches/crossed.py`` on the working tree of {tree}.",
        "",
        simple_table(header, body),
        "",
        "A cell reads pass, the figure and miss, a report row's figure, no value where the run gave none, "
        "or error where the bench could not run.",
        "",
    ]
    missed = failures(runs, rows)
    if missed:
        text += ["Rows that missed or gave no value:", "", *(f"- {line}" for line in missed), ""]
    else:
        text += ["Every row above held at every crossing.", ""]
    return "\n".join(text)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Block benches at crossed corners, outside CI")
    parser.add_argument("output", type=Path, help="RST file for the table")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "crossed", help="run folders")
    parser.add_argument("--tree", type=Path, default=ROOT, help="git tree that the commit is read from")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--reread", action="store_true", help="table from the logs in --runs, running nothing")
    args = parser.parse_args(argv)

    benches = [entry for entry in BENCHES if not args.bench or entry[0] in args.bench]
    if args.bench and len(benches) != len(args.bench):
        raise CrossedError(f"unknown bench among {', '.join(args.bench)}")
    rows = [row for row in config_rows(ROOT / CONFIG) if row.bench in dict(benches)]
    for bench, _ in benches:
        if not any(row.bench == bench for row in rows):
            raise CrossedError(f"bench {bench} has no row in {CONFIG}")
    runs = schedule(args.runs, [bench for bench, _ in benches], CROSSINGS)

    # Rereading
    if args.reread:
        commit, changed = read_tree(args.runs / "tree.txt")
        runs = [reread(run) for run in runs]

    # Running, two at a time
    else:
        commit, changed = tree_state(args.tree)
        write_tree(args.runs / "tree.txt", commit, changed)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for run in pool.map(simulate, runs):
                failed = sum(verdict.status in ("missed", "not measured") for verdict in run.verdicts.values())
                state = run.error or f"{failed} of {len(run.verdicts)} rows missed or unmeasured"
                print(f"{run.bench} {run.crossing.name}: cpu {run.cpu_s:.1f} s, {state}", flush=True)
        with open(args.runs / "cpu.csv", "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["bench", "crossing", "cpu_s", "exit"])
            writer.writerows([run.bench, run.crossing.name, f"{run.cpu_s:.1f}", run.code] for run in runs)
        print(f"total cpu {sum(run.cpu_s for run in runs):.0f} s over {len(runs)} runs")

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(render(runs, rows, CROSSINGS, benches, commit, changed))
    print(f"table written to {args.output}")
    return int(bool(failures(runs, rows)))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as error:
        print(f"crossed: error: {error}", file=sys.stderr)
        sys.exit(1)
