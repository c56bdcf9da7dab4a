#!/usr/bin/env python3
# Crossing corners, outside CI

import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "runs/crossings.toml"
RECORD = ROOT / "runs" / "crossings.md"
BUILD = "build/crossings"
BENCHES = (
    "transfer", "rout", "headroom", "loop", "wakeup", "supply", "stuck", "stress",
    "glitch", "ramp", "lateref", "refloss",
)
PARALLEL = 6
COMMAND = f"signoff sim {CONFIG} BENCH --corner CORNER -j 1 --out {BUILD}/BENCH/CORNER"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
JUDGED = re.compile(r"^(\S+) \S* ?\(([^)]*)\) at ")


def load(path):
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    if "include" in config:
        parent = load(config["include"])
        for key in ("corner", "spec"):
            config[key] = parent.get(key, []) + config.get(key, [])
    return config


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def read_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = ROW_LINE.match(line)
        if not match:
            continue
        judged = JUDGED.match(match.group(3))
        value, limit = judged.groups() if judged else ("", "")
        rows[match.group(1)] = {"status": match.group(2), "value": value, "limit": limit}
    return rows


def run(bench, corner):
    folder = f"{BUILD}/{bench}/{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout + result.stderr)

    # take the figures from the ngspice logs, one for each point a row sets, and each row's verdict from signoff
    runs = ROOT / folder / "spec" / bench
    logs = [runs / corner / "run.log"] + sorted(runs.glob(f"{corner}_*/run.log"))
    figures = {}
    for log in logs:
        if log.exists():
            for name, values in read_figures(log.read_text()).items():
                figures.setdefault(name, []).extend(values)
    rows = read_rows(result.stdout)
    summary = next((line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}: ")), "")

    # Drop the figures of a voided run, which its log can still hold. Exit 1 alone means a missed row.
    failed = (
        result.returncode not in (0, 1)
        or not figures
        or "ngspice:" in summary
        or any(row["status"].startswith("not measured") for row in rows.values())
    )
    if failed:
        figures = {}
    if failed and not summary:
        output = (result.stdout + result.stderr).strip().splitlines()
        summary = output[-1] if output else f"exit {result.returncode}"
    return {"figures": figures, "rows": rows, "failed": failed, "summary": summary}


def missed(row):
    return not row["status"].startswith("met")


def show(values):
    least, greatest = min(values), max(values)
    if least == greatest:
        return f"{least:.5g}"
    return f"{least:.5g} to {greatest:.5g}"


def limit_text(specs, verdicts):
    texts = []
    for spec in specs:
        limits = [rows[spec["name"]]["limit"] for rows in verdicts if rows.get(spec["name"], {}).get("limit")]
        where = f", {' and '.join(spec['corners'])} only" if "corners" in spec else ""
        texts.append(f"{limits[0] if limits else 'not judged'} {spec.get('unit', '')} ({spec['name']}{where})")
    return "<br>".join(texts)


def bench_table(bench, corners, results, specs):
    names = []
    for corner in corners:
        for name in results[bench, corner].get("figures", {}):
            if name not in names:
                names.append(name)
    lines = ["", f"## {bench}", "", "| Figure | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]

    # mark a value where signoff missed one of its rows
    for name in names:
        bound = [spec for spec in specs if spec["figure"] == f"{bench}.{name}"]
        verdicts = [results[bench, corner]["rows"] for corner in corners]
        cells = []
        for corner in corners:
            result = results[bench, corner]
            values = result["figures"].get(name)
            if not values:
                cells.append("failed" if result["failed"] else "")
                continue
            misses = [spec for spec in bound if missed(result["rows"].get(spec["name"], {"status": "met"}))]
            cells.append(f"**{show(values)} missed**" if misses else show(values))
        limit = limit_text(bound, verdicts) if bound else ""
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return lines


def write_record(corners, results, specs):
    names = [corner["name"] for corner in corners]
    lines = [
        "<!-- Generated by scripts/crossings.py from runs/crossings.toml. Run the script again rather than edit this file. -->",
        "# Crossing corners",
        "",
        "The locked corners pair slow devices with the low supply and fast devices with the high one.",
        "The corners below cross them: fast devices at 1.62 V, slow devices at 1.98 V, both skewed processes,",
        "and resistors and capacitors against the devices. These runs are outside CI and gate nothing.",
        f"Every bench ran once at each corner and at each point that its rows set, {PARALLEL} at a time, from the project's root with",
        "",
        "```",
        "python3 scripts/crossings.py",
        "```",
        "",
        "which runs, for each bench and corner,",
        "",
        "```",
        COMMAND,
        "```",
        "",
        "## Corners",
        "",
        "| Corner | Process | VDD | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner.get('res', 'typical')} |"
        )

    # collect the missed rows and the failed runs
    misses = []
    failures = []
    for bench in BENCHES:
        for corner in names:
            result = results[bench, corner]
            if result["failed"]:
                failures.append(f"- {bench} at {corner}: {result['summary']}")
                continue
            for row_name, row in result["rows"].items():
                if missed(row):
                    misses.append(f"| {row_name} | {corner} | {row['value']} | {row['limit']} | {row['status']} |")

    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Row | Corner | Value | Limit | Verdict |", "|---|---|---|---|---|"] + misses
    else:
        lines.append("Every row is met at every crossing corner.")
    if failures:
        lines += ["", "These runs failed, so their figures are missing:", ""] + failures
    lines += [
        "",
        "A row that the specification sets at fewer corners is judged here at every crossing corner too,",
        "because `signoff sim --corner` replaces each row's corners. Its limit below names the corners that it binds.",
        "A figure printed more than once in a run is given as its least and greatest value.",
    ]

    # tabulate each bench, figure against corner
    for bench in BENCHES:
        lines += bench_table(bench, names, results, specs)
    RECORD.write_text("\n".join(lines) + "\n")
    return misses, failures


def main():
    config = load(CONFIG)
    with open(ROOT / CONFIG, "rb") as handle:
        own = {corner["name"] for corner in tomllib.load(handle).get("corner", [])}
    corners = [corner for corner in config["corner"] if corner["name"] in own]
    jobs = [(bench, corner["name"]) for bench in BENCHES for corner in corners]
    print(f"crossings: {len(jobs)} runs, {len(BENCHES)} benches at {len(corners)} corners, {PARALLEL} at once", flush=True)

    # run every bench at every corner, a few at a time
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {pool.submit(run, bench, corner): (bench, corner) for bench, corner in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            bench, corner = futures[future]
            result = results[bench, corner] = future.result()
            state = "failed" if result["failed"] else f"{len(result['figures'])} figures"
            misses = [name for name, row in result["rows"].items() if missed(row)]
            if misses and not result["failed"]:
                state += ", missed " + " ".join(misses)
            print(f"[{done}/{len(jobs)}] {bench} at {corner}: {state}", flush=True)

    # write the record
    misses, failures = write_record(corners, results, config["spec"])
    print(f"crossings: {len(misses)} rows missed, {len(failures)} runs failed, record in {RECORD.relative_to(ROOT)}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
