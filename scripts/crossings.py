#!/usr/bin/env python3
"""Crossing-corner runs"""
import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/lpf_crossings.toml"
SIGNOFF = "signoff/lpf.toml"
# shortest bench of each block: the filter, replica and logic calibrate in tune
BENCHES = ["comparator", "attenuator", "follower", "ota", "tune"]
NOMINAL = {"vcm": 1.0}


def progress(text):
    print(text, flush=True)


def entries(config, key):
    """Every [[key]] entry of a configuration and the files it includes"""
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += entries(name, key)
    return found + data.get(key, [])


def corners_of(config):
    """Name and temperature of every corner"""
    return [(corner["name"], corner["temp"]) for corner in entries(config, "corner")]


def benches_of(config):
    return {bench["name"] for bench in entries(config, "bench")}


def swept(config, bench):
    """Parameters other than vdd and temp that the bench's rows sweep"""
    names = set()
    for row in entries(config, "spec"):
        if row.get("figure", "").split(".")[0] == bench:
            names |= {name for name in row.get("at", {}) if name not in ("vdd", "temp")}
    return sorted(names)


def crossing_corners(config):
    """The corners that a configuration adds to those of signoff"""
    locked = {name for name, _ in corners_of(SIGNOFF)}
    corners = [(name, temp) for name, temp in corners_of(config) if name not in locked]
    if not corners:
        raise SystemExit("%s adds no [[corner]]" % config)
    return corners


def command(config, bench, corner, temp, folder, parameters=()):
    # Pin every row to the corner's own temperature and to nominal parameters, because rows
    # with at = {temp = ...} or {vcm = ...} would otherwise run the bench several times.
    words = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
             "--at", "temp=%g" % temp]
    for name in parameters:
        if name not in NOMINAL:
            raise SystemExit("no nominal value of %s, which rows of %s sweep" % (name, bench))
        words += ["--at", "%s=%g" % (name, NOMINAL[name])]
    return words + ["--out", str(folder)]


def figures_line(output, bench):
    """The figures that signoff sim printed for the bench, or its complaint"""
    for line in output.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            return line.split(": ", 1)[1].strip()
    return ""


def judged_rows(output):
    """(row, status, detail) of each row that signoff sim judged"""
    rows = []
    for match in re.finditer(r"^row (\S+), ([^:]+): (.*)$", output, re.MULTILINE):
        rows.append((match.group(1), match.group(2).strip(), match.group(3).strip()))
    return rows


def verdict(returncode, figures, rows):
    """pass only when the bench ran, printed figures and every judged row was met"""
    if returncode != 0 or "=" not in figures:
        return "FAIL"
    if any(not status.startswith("met") for _, status, _ in rows):
        return "FAIL"
    return "pass"


def escape(text):
    return text.replace("|", r"\|") or "-"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these corners")
    parser.add_argument("--out", default="build/crossings")
    arguments = parser.parse_args()

    # choose the benches and corners
    corners = crossing_corners(arguments.config)
    if arguments.corner:
        unknown = set(arguments.corner) - {name for name, _ in corners}
        if unknown:
            raise SystemExit("not a crossing corner: %s" % ", ".join(sorted(unknown)))
        corners = [(name, temp) for name, temp in corners if name in arguments.corner]
    benches = arguments.bench or BENCHES
    missing = sorted(set(benches) - benches_of(arguments.config))
    if missing:
        raise SystemExit("%s has no bench %s" % (arguments.config, ", ".join(missing)))
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # run each bench once at each crossing
    lines = ["| Bench | Corner | Figures | Rows | Result |", "|---|---|---|---|---|"]
    failed = 0
    for bench in benches:
        for corner, temp in corners:
            folder = out / ("%s-%s" % (bench, corner))
            progress("running %s at %s" % (bench, corner))
            words = command(arguments.config, bench, corner, temp, folder, swept(arguments.config, bench))
            result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
            (out / ("%s-%s.log" % (bench, corner))).write_text(result.stdout + result.stderr)
            figures = figures_line(result.stdout + result.stderr, bench)
            rows = judged_rows(result.stdout)
            result_word = verdict(result.returncode, figures, rows)
            failed += result_word != "pass"
            progress("  %s: %s" % (result_word, figures or "no figures, see %s-%s.log" % (bench, corner)))
            for name, status, detail in rows:
                progress("  row %s, %s: %s" % (name, status, detail))
            judged = "; ".join("%s %s" % (name, status) for name, status, _ in rows)
            lines.append("| %s | %s | %s | %s | %s |" % (bench, corner, escape(figures), escape(judged),
                                                         result_word))

    # record the results
    summary = out / "summary.md"
    summary.write_text("\n".join(lines) + "\n")
    progress("%d passed, %d failed" % (len(lines) - 2 - failed, failed))
    progress("results in %s" % summary)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
