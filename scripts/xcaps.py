# Mirror drain nets of the extracted array, side by side

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "fanout_array.spice"
NETS = ("XR", "X1", "X2", "X3", "X4")
MIRROR = "sky130_fd_pr__nfet_01v8"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def fail(message):
    print(f"xcaps: {message}", flush=True)
    sys.exit(1)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    suffix = suffix.lower()
    key = "meg" if suffix.startswith("meg") else suffix[:1]
    scale = SUFFIXES.get(key, 1.0) if suffix else 1.0
    return float(number) * scale


# Read the netlist, joining continuation lines
print(f"xcaps: reading {NETLIST.relative_to(ROOT)}", flush=True)
try:
    text = NETLIST.read_text()
except (OSError, UnicodeDecodeError) as error:
    fail(f"cannot read {NETLIST.relative_to(ROOT)}: {error}")
lines = text.replace("\n+", " ").splitlines()

# Sum the capacitance and the junctions on each X net
capacitance = dict.fromkeys(NETS, 0.0)
junctions = {net: {"drain_area": 0.0, "drain_perimeter": 0.0, "area": 0.0, "perimeter": 0.0} for net in NETS}
counts = {"capacitors": 0, "devices": 0}
try:
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Cc":
            first, second = words[1], words[2]
            farads = value(words[3])
            counts["capacitors"] += 1
            for net in {first, second} & set(NETS):
                capacitance[net] += farads
        elif words[0][0] in "Xx" and len(words) > 5:
            model = words[5]
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            counts["devices"] += 1

            # take either terminal, since the extractor lists drain and source in no fixed order
            for node, side in ((words[1], "d"), (words[3], "s")):
                if node not in NETS:
                    continue
                area = value(sizes[f"a{side}"])
                perimeter = value(sizes[f"p{side}"])
                junctions[node]["area"] += area
                junctions[node]["perimeter"] += perimeter
                if model == MIRROR:
                    junctions[node]["drain_area"] += area
                    junctions[node]["drain_perimeter"] += perimeter
except (ValueError, KeyError, IndexError) as error:
    fail(f"unreadable line in {NETLIST.name}: {error}")

# Refuse a netlist without the X nets
print(f"xcaps: {counts['devices']} devices, {counts['capacitors']} capacitors", flush=True)
missing = [net for net in NETS if capacitance[net] == 0.0 or junctions[net]["drain_area"] == 0.0]
if missing:
    fail(f"no capacitance or mirror drain on {', '.join(missing)}")

# Print the table, mirror drains first, then every junction on the net with the cascode's
print(f"{'net':<6}{'extracted fF':>14}{'drain um2':>12}{'drain um':>11}{'junctions um2':>16}{'junctions um':>15}")
for net in NETS:
    row = junctions[net]
    print(
        f"{net:<6}{1e15 * capacitance[net]:>14.2f}{row['drain_area']:>12.3f}{row['drain_perimeter']:>11.2f}"
        f"{row['area']:>16.3f}{row['perimeter']:>15.2f}"
    )
spread = max(capacitance.values()) / min(capacitance.values()) - 1
print(f"xcaps: capacitance spread {100 * spread:.1f} %", flush=True)
