"""Runs each block's shortest bench once at every corner of crossings/channel_crossings.toml.

Usage: python3 crossings/run.py [BENCH ...]
"""

import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/channel_crossings.toml"
OUT = pathlib.Path("build/crossings")
CI_FILES = [
    "signoff/channel.limits.toml",
    "signoff/channel.toml",
    "signoff/dpi_membrane.limits.toml",
    "signoff/dpi_membrane.toml",
    "signoff/dpi_synapse.limits.toml",
    "signoff/dpi_synapse.toml",
]
BENCHES = ["channel", "adaptation", "reference_step", "sequencer_check", "leak", "tau"]  # longest first
SIMULATIONS_AT_ONCE = 2  # CI shares the machine


# LIMITS
def ci_rows():
    rows = {}
    for path in CI_FILES:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            key = (row["figure"], row.get("min"), row.get("max"), tuple(row.get("corners", [])))
            rows.setdefault(key, row)
    by_figure = {}
    for row in rows.values():
        by_figure.setdefault(row["figure"], []).append(row)
    return by_figure


def stale_rows(config, rows):
    """Copied rows that no longer equal a row of CI that holds at every corner."""
    every = {(row["name"], row["figure"], row.get("min"), row.get("max"))
             for rows_of in rows.values() for row in rows_of if not row.get("corners")}
    return [row["name"] for row in config.get("spec", [])
            if (row["name"], row["figure"], row.get("min"), row.get("max")) not in every]


def bounds(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return " and ".join(words)


def judge(value, rows):
    """The CI limit of a figure off CI's corners and whether the value meets it."""
    if not rows:
        return "no CI row", "", ""
    everywhere = [row for row in rows if not row.get("corners")]
    limited = [row for row in rows if row.get("corners")]
    text = "; ".join(f"{bounds(row)} ({row['name']})" for row in everywhere)
    text += "; " * bool(everywhere and limited)
    text += "; ".join(f"{bounds(row)} at {', '.join(row['corners'])} only ({row['name']})" for row in limited)
    unit = next((row["unit"] for row in rows if row.get("unit")), "")
    if not everywhere:
        return text, unit, "no limit here"
    if value is None:
        return text, unit, "FAIL (no value)"
    within = all(row.get("min", value) <= value <= row.get("max", value) for row in everywhere)
    return text, unit, "pass" if within else "FAIL"


# RUNS
def simulate(bench, corner):
    folder = OUT / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, capture_output=True, text=True)
    log = OUT / f"{bench}.{corner}.log"
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return bench, corner, " ".join(command), done.returncode, done.stdout + done.stderr


def figures(bench, corner, output, folder, config):
    """Figures from signoff's line 'BENCH CORNER: name=value, ...' and its values.csv, or None if the run broke.

    signoff sim prints at most 30 figures on that line and ends it with 'and N more', so the
    copied rows' figures are taken from values.csv, where none is left off.
    """
    found, left_off = None, 0
    for line in output.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} {re.escape(corner)}: (.*)", line.strip())
        if not match:
            continue
        words = match.group(1).split(", ")
        if more := re.fullmatch(r"(.*) and (\d+) more", words[-1]):
            words[-1], left_off = more.group(1), int(more.group(2))
        found = {}
        for word in words:
            name, equals, value = word.partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                return None, 0
            try:
                found[name] = float(value)
            except ValueError:
                found[name] = None
    if found is None:
        return None, 0
    figure_of = {row["name"]: row["figure"] for row in config.get("spec", [])}
    table = folder / "spec" / "values.csv"
    for entry in csv.DictReader(table.open()) if table.exists() else []:
        figure = figure_of.get(entry["row"], "")
        if figure.startswith(bench + ".") and entry["where"] == corner:
            found[figure.split(".", 1)[1]] = float(entry["value"])
    return found, left_off


def main(chosen):
    config = tomllib.loads(pathlib.Path(CONFIG).read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = ci_rows()
    if stale := stale_rows(config, rows):
        print(f"rows of {CONFIG} that differ from signoff/: {', '.join(stale)}")
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in chosen for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(SIMULATIONS_AT_ONCE) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))

    # REPORT
    lines = ["| Corner | Figure | Value | Unit | CI limit | Result |", "|---|---|---|---|---|---|"]
    broken, missed = [], []
    for bench, corner, command, status, output in sorted(results, key=lambda one: (corners.index(one[1]), chosen.index(one[0]))):
        found, left_off = figures(bench, corner, output, OUT / bench / corner, config)
        if found is None:
            reason = next((line for line in output.splitlines() if line.startswith(f"{bench} {corner}:")), output.strip()[-300:])
            broken.append((command, reason))
            print(f"{corner:20} {bench:16} RUN FAILED: {reason}")
            lines.append(f"| {corner} | {bench} | | | | RUN FAILED |")
            continue
        print(f"{corner:20} {bench:16} {command}")
        if left_off:
            print(f"{'':20} {left_off} figures without a row are left off by signoff sim; see {OUT / bench / corner}/spec")
        expected = {row["figure"].split(".", 1)[1] for rows_of in rows.values() for row in rows_of
                    if row["figure"].startswith(bench + ".") and not row.get("corners")}
        for name in sorted(expected - set(found)):
            found[name] = None
        for name, value in found.items():
            figure = f"{bench}.{name}"
            limit, unit, verdict = judge(value, rows.get(figure, []))
            shown = "none" if value is None else f"{value:.5g}"
            print(f"{'':20} {figure:40} {shown:>10} {unit:3} {verdict:14} {limit}")
            lines.append(f"| {corner} | {figure} | {shown} | {unit} | {limit} | {verdict} |")
            if verdict.startswith("FAIL"):
                missed.append(f"{corner} {figure} = {shown} {unit}, CI limit {limit}")

    lines += ["", f"Runs: {len(results)}, failed runs: {len(broken)}, figures outside their CI limit: {len(missed)}.", ""]
    lines += [f"- run failed: `{command}`: {reason}" for command, reason in broken]
    lines += [f"- missed: {one}" for one in missed]
    (OUT / "summary.md").write_text("\n".join(lines) + "\n")
    print(f"{len(results)} runs, {len(broken)} failed, {len(missed)} figures outside their CI limit; see {OUT / 'summary.md'}")
    return 1 if broken or missed else 0


if __name__ == "__main__":
    chosen = sys.argv[1:] or BENCHES
    if unknown := [name for name in chosen if name not in BENCHES]:
        sys.exit(f"no such bench: {', '.join(unknown)}")
    sys.exit(main(chosen))
