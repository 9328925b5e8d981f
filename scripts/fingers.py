# ------------------------------------------------------------------------------
# fingers.py -- schematic fingers as parallel devices for netgen
# ------------------------------------------------------------------------------

# The kit's generator extracts a device of ng fingers as ng devices of w/ng,
# and netgen combines only parallel devices of equal width. The schematic copy
# for LVS therefore writes each multi-finger MOS as w/ng with m=ng, which netgen
# reads as ng devices. A line that cannot be read stops the run.

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnum]?)$", re.IGNORECASE)
MOS = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        sys.exit(f"fingers.py: {where}: cannot read the value {text}")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def split_line(line, where):
    tokens = line.split()
    params = {}
    for index, token in enumerate(tokens):
        if "=" in token:
            key, text = token.split("=", 1)
            params[key.lower()] = (index, text)

    if "ng" not in params:
        return line
    if "w" not in params:
        sys.exit(f"fingers.py: {where}: a device with ng has no w")
    if "m" in params:
        sys.exit(f"fingers.py: {where}: a device has both ng and m")

    fingers_text = params["ng"][1]
    if not fingers_text.isdigit() or int(fingers_text) < 1:
        sys.exit(f"fingers.py: {where}: ng={fingers_text} is no finger count")
    fingers = int(fingers_text)
    finger_width = value(params["w"][1], where) / fingers

    tokens[params["w"][0]] = f"w={finger_width * 1e6:.6g}u"
    tokens[params["ng"][0]] = f"m={fingers}"
    return " ".join(tokens) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fingers.py IN.spice OUT.spice")
    with open(sys.argv[1]) as source:
        lines = source.readlines()

    out = []
    for number, line in enumerate(lines, 1):
        where = f"{sys.argv[1]}:{number}"
        if line.startswith("+"):
            sys.exit(f"fingers.py: {where}: continuation lines are not read")
        if line[:1] in ("X", "x") and MOS.search(line):
            line = split_line(line, where)
        out.append(line)

    with open(sys.argv[2], "w") as target:
        target.writelines(out)


if __name__ == "__main__":
    main()
