#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py  electrical characteristics from a run's values
# ==============================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# The about texts of these rows stand in the locked limits, which do not name
# the input's level; the filter bench holds the input at VDD/2, and the cutoff
# moves once the common mode nears the top rail (datasheet section 7).
CONDITION_ADDED = {"cutoff_typical": "input at VDD/2", "cutoff": "input at VDD/2"}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def rows_of(config):
    # rows in the order of the configuration, the locked ones first
    with open(ROOT / config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(name)
    return rows + data.get("spec", [])


def values_of(path):
    # a row over mismatch samples gives one value per sample, "tt sample 3"
    values = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].split(",")[0].split(" sample ")[0].strip()
            values.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    return values


def worst(row, samples):
    # the sample nearest the row's limit stands for its corner
    return min(samples) if row.get("min") is not None and row.get("max") is None else max(samples)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        words = [f"{low:g} to {high:g}", unit]
    elif low is not None:
        words = [f"{low:g}", unit, "or more"]
    elif high is not None:
        words = [f"{high:g}", unit, "or less"]
    else:
        words = ["reported"]
    if row.get("stretch") and (low is not None or high is not None):
        words.append("(stretch)")
    return " ".join(word for word in words if word)


def source(row):
    # the model bench prints the model's figures, and every other bench
    # simulates every leaf cell extracted from its layout
    if row["figure"] == "model.thd_error_db":
        return "model against extracted layout"
    return "model" if row["figure"].startswith("model.") else "extracted layout"


def condition(row):
    return ", ".join(part for part in [row.get("about", ""), CONDITION_ADDED.get(row["name"])] if part)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, values):
    lines = ["| row | condition | limit | min | typ (tt) | max | corners of min, max | unit | from |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = {corner: worst(row, samples) for corner, samples in values.get(row["name"], {}).items()}
        if not measured:
            lines.append(f"| {row['name']} | {condition(row)} | {limit_text(row)} | | | | "
                         f"not measured in this run | {row.get('unit', '')} | {source(row)} |")
            continue
        least = min(measured, key=measured.get)
        most = max(measured, key=measured.get)
        lines.append(f"| {row['name']} | {condition(row)} | {limit_text(row)} | {number(measured[least])} | "
                     f"{number(measured.get('tt'))} | {number(measured[most])} | {least}, {most} | "
                     f"{row.get('unit', '')} | {source(row)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the datasheet's table of electrical characteristics.")
    parser.add_argument("--config", default="signoff/dorail.toml")
    parser.add_argument("--values", type=Path, default=ROOT / "build/signoff/dorail/spec/values.csv")
    args = parser.parse_args(argv)

    if not args.values.is_file():
        sys.exit(f"datasheet_table: {args.values} is missing; run signoff run {args.config} first")
    print(table(rows_of(args.config), values_of(args.values)))


if __name__ == "__main__":
    main()
