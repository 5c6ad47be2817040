#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit")

# rf figure and the row that holds it in a mismatch run
MISMATCH_ROWS = {
    "phase_rms_deg": "phase_rms",
    "phase_rms_untrimmed_deg": "phase_rms_untrimmed",
    "trim_delta_deg": "trim_gain",
    "il_worst_db": "il_samples",
    "gain_rms_db": "gain_rms_samples",
    "s11_worst_db": "s11_samples",
    "s22_worst_db": "s22_samples",
}


class SummaryError(RuntimeError):
    pass


# VALUES FILE

def read_values(folder):
    """[(row, corner, sample or None, value, unit)] from a run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not Path(folder).is_dir():
        raise SummaryError(f"{folder}: no such run folder")
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SummaryError(f"{path}: no column {', '.join(missing)}")
        entries = []
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise SummaryError(f"{path}:{number}: {len(reader.fieldnames)} fields expected")
            where = re.fullmatch(r"(\S+)(?: sample (\d+))?", (line["where"] or "").strip())
            if not where:
                raise SummaryError(f"{path}:{number}: cannot read where {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{path}:{number}: {line['row']} has no number: {line['value']!r}") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}:{number}: {line['row']} is not finite: {line['value']!r}")
            sample = int(where.group(2)) if where.group(2) else None
            entries.append((line["row"], where.group(1), sample, value, line["unit"]))
    if not entries:
        raise SummaryError(f"{path}: no values")
    return entries


# STATISTICS

def sample_statistics(values):
    """Mean, sample standard deviation and the largest value with its sample, from {sample: value}."""
    if len(values) < 2:
        raise SummaryError(f"{len(values)} samples, at least 2 needed for a standard deviation")
    numbers = list(values.values())
    worst = max(values, key=lambda sample: (values[sample], -sample))
    return statistics.fmean(numbers), statistics.stdev(numbers), values[worst], worst


def mismatch_table(folders, samples=None):
    """Lines of the mismatch table: corner, figure, n, mean, sigma, worst and its sample."""
    lines = [f"{'corner':8} {'figure':24} {'n':>3} {'mean':>8} {'sigma':>7} {'worst':>8}  sample"]
    for folder in folders:
        entries = read_values(folder)
        corners = sorted({corner for _, corner, sample, _, _ in entries if sample is not None})
        if not corners:
            raise SummaryError(f"{folder}: no mismatch samples in spec/values.csv")
        for corner in corners:
            for figure, row in MISMATCH_ROWS.items():
                values = {}
                for name, where, sample, value, _ in entries:
                    if name == row and where == corner and sample is not None:
                        if sample in values:
                            raise SummaryError(f"{folder}: {row} at {corner} sample {sample} appears twice")
                        values[sample] = value
                if not values:
                    raise SummaryError(f"{folder}: no {row} ({figure}) samples at {corner}")
                if samples is not None and sorted(values) != list(range(1, samples + 1)):
                    raise SummaryError(f"{folder}: {row} at {corner} has samples {sorted(values)}, "
                                       f"expected 1 to {samples}")
                mean, sigma, worst, sample = sample_statistics(values)
                lines.append(f"{corner:8} {figure:24} {len(values):3d} {mean:8.3f} {sigma:7.3f} {worst:8.3f}  {sample}")
    return lines


def crossed_table(folders, corners):
    """Lines of every row's nominal value at each corner, and the [(row, corner)] that have none."""
    rows, units = {}, {}
    for folder in folders:
        for name, corner, sample, value, unit in read_values(folder):
            if sample is not None:
                continue
            if corner not in corners:
                raise SummaryError(f"{folder}: {name} at {corner}, which is not one of {', '.join(corners)}")
            if corner in rows.setdefault(name, {}):
                raise SummaryError(f"{folder}: {name} at {corner} appears twice")
            rows[name][corner] = value
            units[name] = unit
    if not rows:
        raise SummaryError("no nominal values in " + ", ".join(map(str, folders)))

    width = max(10, *(len(corner) for corner in corners))
    label = max(len(name) for name in rows)
    lines = [f"{'row':{label}} {'unit':6} " + " ".join(f"{corner:>{width}}" for corner in corners)]
    missing = []
    for name, values in rows.items():
        cells = []
        for corner in corners:
            if corner in values:
                cells.append(f"{values[corner]:{width}.3f}")
            else:
                cells.append(f"{'missing':>{width}}")
                missing.append((name, corner))
        lines.append(f"{name:{label}} {units[name]:6} " + " ".join(cells))
    return lines, missing


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of signoff run folders (spec/values.csv).")
    parser.add_argument("kind", choices=("mismatch", "crossed"))
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--samples", type=int, help="mismatch: samples expected at each corner")
    parser.add_argument("--corners", help="crossed: the corners expected, with commas between them")
    args = parser.parse_args(argv)
    if args.kind == "mismatch":
        print("\n".join(mismatch_table(args.folders, args.samples)))
        return 0

    if not args.corners:
        raise SummaryError("crossed needs --corners")
    lines, missing = crossed_table(args.folders, args.corners.split(","))
    print("\n".join(lines))
    if missing:
        print(f"{len(missing)} values missing: " + ", ".join(f"{name} at {corner}" for name, corner in missing))
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SummaryError as error:
        print(f"summary failed: {error}", file=sys.stderr)
        sys.exit(1)
