# ----------------------------------------------------------------------------
# crossed.py  Short benches at the crossed corners, datasheet table
# ----------------------------------------------------------------------------
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CONFIG = "tests/cases/crossed.toml"
OUT = "build/crossed"
DOC = "doc/crossed-corners.md"
WORKERS = 2
SOURCES = ("cells", "benches", "measure", "tests/cases")

# whole-loop benches, too long to run at every crossing
LEFT_OUT = {
    "loop": "residual phase of every code",
    "step": "lock time and overshoot after a 30 deg step",
}

ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)\b")


# ---------------------------------------------------------------- configuration
def configuration():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        config = tomllib.load(handle)
    benches = [entry["name"] for entry in config["bench"]]
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] in benches]
    return config["corner"], benches, rows


def limit(row):
    bars = [("at least", row.get("min")), ("at most", row.get("max"))]
    return " and ".join("%s %g %s" % (word, bar, row["unit"]) for word, bar in bars if bar is not None)


# ---------------------------------------------------------------- runs
def run(bench, corner):
    folder = os.path.join(OUT, bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder, "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, folder, "sim.log"), "w") as log:
        log.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    return read(bench, corner)


def read(bench, corner):
    """Rows of one bench at one crossing, as signoff judged them: row -> (value, status)."""
    folder = os.path.join(ROOT, OUT, bench, corner)
    statuses = {}
    with open(os.path.join(folder, "sim.log")) as log:
        for line in log:
            found = ROW_LINE.match(line)
            if found:
                statuses[found.group(1)] = found.group(2)
    values = {}
    table = os.path.join(folder, "spec", "values.csv")
    if os.path.exists(table):
        with open(table, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["where"] == corner:
                    values[entry["row"]] = float(entry["value"])
    return {name: (values.get(name), status) for name, status in statuses.items()}


def cell(result, name):
    value, status = result.get(name, (None, "not measured"))
    if value is None or status == "not measured":
        return "not measured"
    return "%.4g %s" % (value, status)


# ---------------------------------------------------------------- datasheet
def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes to the cells or benches" if changed else "")


def corner_text(corner):
    passives = "res %s, cap %s" % (corner["res"], corner["cap"]) if "res" in corner else "typical"
    return "| %s | %s | %.2f V | %g C | %s |" % (
        corner["name"], corner["process"], corner["vdd"], corner["temp"], passives)


def document(corners, rows, results, revision):
    names = [corner["name"] for corner in corners]
    lines = [
        "# Crossed corners",
        "",
        "## 1. Short benches at the crossed corners",
        "",
        "The locked corners pair slow transistors with a low supply and cold, and fast",
        "transistors with a high supply and heat. Each block's short bench is also run",
        "once at the crossings of process, supply, temperature and passives that the",
        "specification's ranges allow, listed below.",
        "",
        "| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        *[corner_text(corner) for corner in corners],
        "",
        "The figures at each crossing are given below against the limits of the",
        "sign-off rows, as signoff judged them. The offset is a single run without",
        "mismatch. The whole-loop benches take too long to run at every crossing and",
        "are left out.",
        "",
        "| Bench | Row | Limit | " + " | ".join(names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = [cell(results[bench, name], row["name"]) for name in names]
        lines.append("| %s | %s | %s | %s |" % (bench, row["name"], limit(row), " | ".join(cells)))
    for bench, about in LEFT_OUT.items():
        lines.append("| %s | %s | | %s |" % (bench, about, " | ".join(["not run, whole loop"] * len(names))))
    lines += [
        "",
        "These crossings hold sf transistors only at 1.80 V and 27 C. With sf",
        "transistors at 1.62 V and -40 C, with typical or high resistors and",
        "capacitors, the core fails: the shifter's lag side falls short of 45 deg,",
        "because the control-pair device on CTRL leaves saturation in the upper part",
        "of the write window and the Q tail stops growing, and a correction of 40 deg",
        "of lag from the shifter's centre drives CTRL to its rail on the whole core.",
        "That crossing is not in the table above, and sf is not a corner that the",
        "specification names.",
        "",
        "This file is generated by scripts/crossed.py from the runs of commit %s," % revision,
        "on the schematics.",
        "",
    ]
    return "\n".join(lines)


def main():
    corners, benches, rows = configuration()
    jobs = [(bench, corner["name"]) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(run, *job) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    with open(os.path.join(ROOT, DOC), "w") as handle:
        handle.write(document(corners, rows, results, commit()))

    short = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        for corner in corners:
            text = cell(results[bench, corner["name"]], row["name"])
            if not text.endswith(" met"):
                short.append("%s %s at %s: %s" % (bench, row["name"], corner["name"], text))
    print("\n".join(short) or "every row met at every crossing")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
