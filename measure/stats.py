"""Mean, sigma and worst sample of a row's mismatch values in signoff's values.csv."""

import argparse
import csv
import math
import sys

from measure import MeasureError, complain


def sample_values(rows, name):
    """(where, value) of every sampled entry of one row; any unreadable value fails."""
    found = []
    for row in rows:
        if row.get("row") != name or " sample " not in row.get("where", ""):
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"row {name}: value {row.get('value')!r} at {row.get('where')} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"row {name}: value {value} at {row['where']}")
        found.append((row["where"], value))
    if len(found) < 2:
        raise MeasureError(f"row {name}: {len(found)} sampled values, at least 2 needed")
    return found


def summary(found, worst):
    """Count, mean, sample sigma and the worst entry ('min' or 'max')."""
    values = [value for _, value in found]
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    pick = min if worst == "min" else max
    where, value = pick(found, key=lambda entry: entry[1])
    return {"count": count, "mean": mean, "sigma": sigma, "worst": value, "where": where}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stats", description=__doc__)
    parser.add_argument("csv", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--row", action="append", nargs=2, metavar=("NAME", "WORST"), required=True,
                        help="row name and which end is worst (min or max); repeatable")
    args = parser.parse_args(argv)

    try:
        with open(args.csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or "row" not in rows[0] or "value" not in rows[0]:
            raise MeasureError(f"{args.csv}: no row and value columns")
        lines = []
        for name, worst in args.row:
            if worst not in ("min", "max"):
                raise MeasureError(f"row {name}: worst must be min or max, not {worst!r}")
            result = summary(sample_values(rows, name), worst)
            lines.append(f"{name}: {result['count']} samples, mean {result['mean']:.6g}, "
                         f"sigma {result['sigma']:.4g}, worst ({worst}) {result['worst']:.6g} "
                         f"at {result['where']}")
    except (OSError, MeasureError) as error:
        complain(f"no statistics: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
