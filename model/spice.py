"""Block decks for the model: writing, running and reading them"""

import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
UNIT_BEGIN = "* unit begin"
UNIT_END = "* unit end"


class BenchError(Exception):
    pass


def expand_units(body, count):
    """Repeat the lines between the unit markers once for each unit."""
    if UNIT_BEGIN not in body:
        return body
    head, rest = body.split(UNIT_BEGIN, 1)
    unit, tail = rest.split(UNIT_END, 1)
    copies = [unit.replace("{unit}", str(index)) for index in range(1, count + 1)]
    return head + "".join(copies) + tail


def write_deck(name, folder, includes, fields, units=0, label=None):
    """Fill in a block deck and place the header and netlists after its title line."""
    template = (DECKS / f"{name}.sp").read_text()
    title, body = template.split("\n", 1)
    body = expand_units(body, units)
    try:
        body = body.format(**fields)
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError(f"{name}: deck field {error} has no value") from None
    lines = [title] + [f".include {path}" for path in includes]
    deck = pathlib.Path(folder) / f"model_{label or name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def run_deck(deck, timeout=1200):
    """Run one deck in its own folder and return its log."""
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice did not finish in {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    check_log(text, deck.name)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    return text


def check_log(text, name):
    """Refuse a log that holds an error or never finished."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|Fatal)\b", line, re.IGNORECASE) or "no convergence" in line.lower():
            raise BenchError(f"{name}: {line.strip()}")
    if "Simulation executed" not in text and "Simulations completed" not in text:
        raise BenchError(f"{name}: the log does not show a finished simulation")


def read_figures(text, names, source="log"):
    """Read the last value printed under each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in values:
            raise BenchError(f"{source}: {name} is not printed")
        try:
            number = float(values[name])
        except ValueError:
            raise BenchError(f"{source}: {name} = {values[name]} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} = {values[name]} is not finite")
        figures[name] = number
    return figures


def read_series(text, names, source="log"):
    """Read every value printed under each name, in the order printed, as arrays of one length."""
    series = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in series:
            series[match.group(1)].append(match.group(2))
    lengths = {len(values) for values in series.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise BenchError(f"{source}: {', '.join(names)} are not printed the same number of times")
    try:
        arrays = {name: np.array(values, dtype=float) for name, values in series.items()}
    except ValueError:
        raise BenchError(f"{source}: a value of {', '.join(names)} is not a number") from None
    if not all(np.all(np.isfinite(values)) for values in arrays.values()):
        raise BenchError(f"{source}: a value of {', '.join(names)} is not finite")
    return arrays


def read_table(path, columns=None):
    """Read a wrdata table with its names in the first line, as columns by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or not rows:
        raise BenchError(f"{path.name} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path.name} is not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path.name}: {data.shape[-1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise BenchError(f"{path.name} lacks {name}")
    return table


def read_node_voltages(path):
    """Every node's voltage from an ASCII raw file of one operating point, by node name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    text = path.read_text()
    if "Values:" not in text:
        raise BenchError(f"{path.name} holds no values")
    head, values = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head, re.MULTILINE)
    numbers = values.split()[1:]
    if len(numbers) != len(names):
        raise BenchError(f"{path.name}: {len(numbers)} values under {len(names)} names")
    voltages = {}
    for name, number in zip(names, numbers):
        # device models' inner nodes (#body and the like) can't be set from the deck
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match:
            voltages[match.group(1)] = float(number)
    return voltages
