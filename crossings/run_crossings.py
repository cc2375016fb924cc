#!/usr/bin/env python3
# ==============================================================================
# run_crossings.py  benches at the crossings, one table
# ==============================================================================

import argparse
import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
JOBS    = 2        # signoff sim runs at once, one core each
MINUTES = 30       # longest wait for one run

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW     = re.compile(r"^row (\w+), ([^:]+)(?:: (.*))?$")
VIEW    = re.compile(r"^Not a sign-off\. (.*?); runs in ")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(path, seen=()):
    path = Path(path)
    if path in seen:
        raise SystemExit(f"error: {path} includes itself")
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    parts = [load(name, seen + (path,)) for name in ([included] if isinstance(included, str) else included)]
    return config, parts


def every_spec(tree):
    config, parts = tree
    specs = list(config.get("spec", []))
    for part in parts:
        specs += every_spec(part)
    return specs


def every_corner(tree):
    config, parts = tree
    names = [corner["name"] for corner in config.get("corner", [])]
    for part in parts:
        names += every_corner(part)
    return names


def crossing_rows(tree):
    # A row limited to named corners (tt alone, say) is not judged at a crossing.
    return {spec["name"]: spec["figure"] for spec in every_spec(tree) if "corners" not in spec}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(signoff, config, bench, crossing, out):
    folder = out / "runs" / f"{bench}.{crossing}"
    command = [signoff, "sim", str(config), bench, "--corner", crossing, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * MINUTES)
        text, code = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        text, code = f"timed out after {MINUTES} minutes\n", -1
    folder.parent.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{bench}.{crossing}.log").write_text(" ".join(command) + "\n" + text)
    return parse(text, code, bench, crossing)


def parse(text, code, bench, crossing):
    result = {"figures": {}, "rows": {}, "view": "", "error": ""}
    for line in text.splitlines():
        if match := FIGURES.match(line):
            if match[1] == bench and match[2] == crossing:
                body = match[3]
                pairs = [part.split("=", 1) for part in body.split(", ")]
                if all(len(pair) == 2 for pair in pairs):
                    result["figures"] = {name.strip(): value.strip() for name, value in pairs}
                else:
                    result["error"] = body
        elif match := ROW.match(line):
            result["rows"][match[1]] = match[2]
        elif match := VIEW.match(line):
            result["view"] = match[1]
    if not result["figures"] and not result["error"]:
        result["error"] = f"no figures (signoff exit {code})"
    return result


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def drawn_cells(tree):
    # Cells given a layout in any included configuration; signoff simulates
    # their extracted netlists and names only the schematic ones in its line.
    config, parts = tree
    cells = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    for part in parts:
        cells += drawn_cells(part)
    return cells


def view_name(text, drawn):
    if not text:
        return "unknown"
    if not text.startswith("Schematic of") or ";" in text:
        return text
    schematic = [name.strip() for name in text[len("Schematic of"):].split(",")]
    extracted = [name for name in drawn if name not in schematic]
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic {', '.join(schematic)}"


def table(config, crossings, benches, results, rows, drawn):
    figure_rows = {}
    for name, figure in rows.items():
        figure_rows.setdefault(figure, []).append(name)

    lines = [f"# Crossings of {Path(config).stem}", "",
             f"Configuration `{config}`, each bench run alone at each crossing with "
             f"`signoff sim {config} BENCH --corner CORNER --samples 0`. A row's verdict is the one signoff "
             "printed.", "",
             "| bench | figure | row | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]

    for bench in benches:
        names = []
        for crossing in crossings:
            for name in results[bench, crossing]["figures"]:
                if name not in names:
                    names.append(name)
        for name in names:
            judged = figure_rows.get(f"{bench}.{name}", [])
            cells = []
            for crossing in crossings:
                result = results[bench, crossing]
                value = result["figures"].get(name, "")
                verdicts = [result["rows"][row] for row in judged if row in result["rows"]]
                cells.append(" ".join([value] + [f"({verdict})" for verdict in verdicts]).strip())
            lines.append(f"| {bench} | {name} | {', '.join(judged)} | " + " | ".join(cells) + " |")

        failed = [results[bench, crossing]["error"] for crossing in crossings]
        if any(failed):
            lines.append(f"| {bench} | void run | | " + " | ".join(text[:80] for text in failed) + " |")
        lines.append(f"| {bench} | view | | "
                     + " | ".join(view_name(results[bench, crossing]["view"], drawn) for crossing in crossings) + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs each bench at each crossing corner of a configuration "
                                                 "and writes one table of figures.")
    parser.add_argument("config", help="crossing configuration; its own [[corner]] entries are the crossings")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("--jobs", type=int, default=JOBS, help="signoff sim runs at once")
    parser.add_argument("--corners", help="comma-separated corners of the configuration or its includes, "
                                          "in place of its own")
    args = parser.parse_args(argv)

    tree = load(args.config)
    crossings = [corner["name"] for corner in tree[0].get("corner", [])]
    if args.corners:
        crossings = args.corners.split(",")
        unknown = [name for name in crossings if name not in every_corner(tree)]
        if unknown:
            print(f"error: {args.config} has no corner {', '.join(unknown)}", file=sys.stderr)
            return 1
    if not crossings:
        print(f"error: {args.config} names no corner of its own", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, crossing) for bench in args.benches for crossing in crossings]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(simulate, args.signoff, args.config, *job, out) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    text = table(args.config, crossings, args.benches, results, crossing_rows(tree), drawn_cells(tree))
    (out / "table.md").write_text(text)
    print(text, end="")

    void = [f"{bench} at {crossing}" for (bench, crossing), result in results.items() if result["error"]]
    if void:
        print(f"error: {len(void)} runs gave no figures: {', '.join(void)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
