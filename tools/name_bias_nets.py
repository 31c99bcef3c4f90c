# ------------------------------------------------------------------------------
# name_bias_nets.py  unit net names for the extracted bias generator
# ------------------------------------------------------------------------------
# The eight reference units of circuit/bias.sp are interchangeable, so LVS
# cannot tell which drawn column is XQr1 and leaves their emitter and switch
# nets with Magic's names. The benches probe emit1..emit8 and sw1..sw8, so
# each column's nets are renamed after its place in the row (column k, from
# the west, is unit k). Nothing else in the netlist changes.
import re
import sys

PITCH = 25.5   # BIAS_PITCH of layout/rodex_layout.py
UNITS = 8

if len(sys.argv) != 3:
    sys.exit("usage: name_bias_nets.py EXTRACTED.spice OUT.spice")

with open(sys.argv[1]) as source:
    lines = source.read().split("\n")

# emitter copies, rppd w=4u l=7.08u, between an emitter and a switch drain
names = {}
for line in lines:
    fields = line.split()
    if len(fields) < 5 or not fields[0].upper().startswith("X") or fields[4].lower() != "rppd":
        continue
    if "w=4u" not in fields or "l=7.08u" not in fields:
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
with open(sys.argv[2], "w") as out:
    out.write("\n".join(pattern.sub(lambda match: names[match.group(1)], line) for line in lines))
print(f"wrote {sys.argv[2]}")
