# ----------------------------------------------------------------------------
# history_seeds.py  Spread of the history bench over mismatch seeds
# ----------------------------------------------------------------------------
"""Reads the values.csv of a history run with samples and prints its spread.

Usage: history_seeds.py VALUES_CSV
"""
import csv
import math
import re
import sys

ROW = "history_mismatch"
LIMIT_DEG = 3.0
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def samples(path, row=ROW):
    """Figures of one row's mismatch samples, by sample number."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            match = SAMPLE.match(record.get("where", ""))
            if not match:
                continue
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError("sample %s of %s is not a number" % (match.group(2), row))
            found[int(match.group(2))] = value
    if len(found) < 2:
        raise ValueError("%s has fewer than two samples in %s" % (row, path))
    return found


def spread(values, limit=LIMIT_DEG):
    """Mean, sigma, mean plus three sigma, worst and count over the limit."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a spread needs two values at least")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "mean_3sigma": mean + 3 * sigma,
            "worst": max(values), "failures": sum(1 for value in values if value > limit)}


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    figures = spread(samples(sys.argv[1]).values())
    for name in ("count", "mean", "sigma", "mean_3sigma", "worst", "failures"):
        print("%-12s %s" % (name, figures[name] if isinstance(figures[name], int) else "%.3f" % figures[name]))


if __name__ == "__main__":
    main()
