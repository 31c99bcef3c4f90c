# ------------------------------------------------------------------------------
# name_bias_nets.py  unit net names and merged fingers, extracted bias
# ------------------------------------------------------------------------------
# The four reference units of circuit/bias.sp are interchangeable, so LVS
# cannot tell which drawn column is XQr1 and leaves their emitter and switch
# nets with Magic's names. The benches probe emit1..emit4 and sw1..sw4, so
# each column's nets are renamed after its place in the row (column k, from
# the west, is unit k).
#
# Magic writes every MOS finger as a device of its own, 488 in all, and a
# chain transient spends most of its time in them. The extraction holds no
# wire resistance, so the fingers of one device share their four nets exactly
# and are written back as one device with the summed width, areas and
# perimeters and ng fingers, as in the schematic. Capacitors are kept as
# they are.
import os
import re
import sys
from collections import OrderedDict

PITCH = 25.5   # BIAS_PITCH of layout/rodex_layout.py
UNITS = 4      # BIAS_UNITS of layout/rodex_layout.py
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuit", "bias.sp")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_KEYS = {"w", "l", "as", "ad", "ps", "pd", "pre_layout"}

if len(sys.argv) != 3:
    sys.exit("usage: name_bias_nets.py EXTRACTED.spice OUT.spice")

with open(sys.argv[1]) as source:
    lines = source.read().split("\n")


def value(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([munpf]?)", text.lower())
    if not found:
        sys.exit(f"name_bias_nets.py: unreadable value {text}")
    return float(found.group(1)) * SCALE[found.group(2)]


def size(fields):
    params = dict(field.split("=", 1) for field in fields if "=" in field)
    return round(value(params["w"]), 10), round(value(params["l"]), 10)


# ------------------------------------------------------------------------------
# Unit nets
# ------------------------------------------------------------------------------
# emitter copies, the size of XRe1 in the schematic, between an emitter and a
# switch drain
with open(SCHEMATIC) as schematic:
    copy = [size(line.split()) for line in schematic if line.split()[:1] == ["XRe1"]]
if not copy:
    sys.exit(f"name_bias_nets.py: no XRe1 in {SCHEMATIC}")

names = {}
for line in lines:
    fields = line.split()
    if len(fields) < 5 or not fields[0].upper().startswith("X") or fields[4].lower() != "rppd":
        continue
    if size(fields[5:]) != copy[0]:
        continue
    emitter, switch = fields[1], fields[2]
    if not emitter.startswith("emitter"):
        emitter, switch = switch, emitter
    place = re.match(r"net_(\d+)_", switch)
    if not emitter.startswith("emitter") or not place:
        sys.exit(f"name_bias_nets.py: unexpected emitter copy: {line}")
    unit = int(int(place.group(1)) // PITCH)
    if not 1 <= unit <= UNITS or f"sw{unit}" in names.values():
        sys.exit(f"name_bias_nets.py: switch net {switch} is in no free column")
    names[emitter] = f"emit{unit}"
    names[switch] = f"sw{unit}"

if len(names) != 2 * UNITS:
    sys.exit(f"name_bias_nets.py: found {len(names) // 2} emitter copies, not {UNITS}")

# whole tokens only, so net_28_29_0 does not touch net_28_29_01
pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, sorted(names, key=len, reverse=True))) + r")(?![\w.])")
lines = [pattern.sub(lambda match: names[match.group(1)], line) for line in lines]


# ------------------------------------------------------------------------------
# Parallel fingers
# ------------------------------------------------------------------------------
devices = OrderedDict()
merged = []
fingers = 0
for line in lines:
    fields = line.split()
    if len(fields) < 6 or not fields[5].lower().startswith("sg13_hv_"):
        merged.append(line)
        continue
    drain, gate, source, bulk, model = fields[1:6]
    params = dict(field.split("=", 1) for field in fields[6:])
    if set(params) != MOS_KEYS or params["pre_layout"] != "0":
        sys.exit(f"name_bias_nets.py: unexpected MOS parameters: {line}")

    # a finger may come with drain and source exchanged
    key = (tuple(sorted((drain, source))), gate, bulk, model.lower(), value(params["l"]))
    if key not in devices:
        devices[key] = {"name": fields[0], "drain": drain, "source": source, "ng": 0,
                        "w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        merged.append(key)
    device = devices[key]
    same = drain == device["drain"]
    device["ng"] += 1
    device["w"] += value(params["w"])
    device["as"] += value(params["as" if same else "ad"])
    device["ad"] += value(params["ad" if same else "as"])
    device["ps"] += value(params["ps" if same else "pd"])
    device["pd"] += value(params["pd" if same else "ps"])
    fingers += 1

out_lines = []
for item in merged:
    if isinstance(item, str):
        out_lines.append(item)
        continue
    device = devices[item]
    out_lines.append(f"{device['name']} {device['drain']} {item[1]} {device['source']} {item[2]} {item[3]}"
                     f" w={device['w']:.6g} l={item[4]:.6g} ng={device['ng']}"
                     f" as={device['as']:.6g} ad={device['ad']:.6g} ps={device['ps']:.6g} pd={device['pd']:.6g}"
                     " pre_layout=0")

with open(sys.argv[2], "w") as out:
    out.write("\n".join(out_lines))
print(f"wrote {sys.argv[2]}, {fingers} MOS fingers as {len(devices)} devices")
