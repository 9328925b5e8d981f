# ------------------------------------------------------------------------------
# load_cases.py -- writes the load-path cases of the rule script
# ------------------------------------------------------------------------------

# Run from this folder: python3 load_cases.py. Each case is a bleed VSS path
# for 4 mA: an NMOS source with 20 contacts in a cell named as the core's
# bleed, 25 Via1 cuts to a Metal2 plate, a Metal2 strap to a Via2 array under
# the VSS pin's Metal3.

CASES = {
    "load_clean":  ("Bleed VSS path, 4 mA: a 5 um strap and 25 cuts a level", (-1.5, 3.5), (5, 5)),
    "load_narrow": ("Bleed VSS path, 4 mA: the strap halved to 2.5 um", (-0.25, 2.25), (5, 5)),
    "load_cuts":   ("Bleed VSS path, 4 mA: the Via2 array halved to 12 cuts", (-1.5, 3.5), (4, 3)),
}


def device():
    lines = ["cell wr_core_bleed",
             "# NMOS source: n+ diffusion, 20 contacts, its Metal1",
             "1  0   0.0   0.0  10.0   2.0",
             "8  0   0.0   0.0  10.0   2.0"]
    for k in range(20):
        x = 0.3 + 0.5 * k
        lines.append(f"6  0  {x:5.2f}  0.92 {x + 0.16:5.2f}  1.08")
    lines.append("top")
    return lines


def array(layer, x0, y0, columns, rows, pitch=0.41):
    lines = []
    for i in range(columns):
        for j in range(rows):
            x = x0 + pitch * i
            y = y0 + pitch * j
            lines.append(f"{layer:<3}0  {x:6.2f} {y:6.2f} {x + 0.19:6.2f} {y + 0.19:6.2f}")
    return lines


def case(title, strap, via2):
    lines = [f"# {title}",
             "# Written by load_cases.py in this folder.",
             "# layer datatype x1 y1 x2 y2 (um); 'cell NAME' and 'top' switch cells;",
             "# 'text NAME layer datatype x y' places a pin text"]
    lines += device()
    lines.append("# 25 Via1 cuts into the Metal2 plate over the device")
    lines += array(19, 3.0, 0.1, 5, 5)
    lines.append("10 0   0.0   0.0  10.0   2.0")
    lines.append(f"# Metal2 strap {strap[1] - strap[0]:g} um wide to the pin")
    lines.append(f"10 0  10.0  {strap[0]:5.2f}  30.0  {strap[1]:5.2f}")
    columns, rows = via2
    lines.append(f"# {columns * rows} Via2 cuts up to the pin's Metal3")
    lines += array(29, 27.5, 0.1, columns, rows)
    lines.append("30 0  25.0  -2.0  31.0   4.0")
    lines.append("text VSS 30 25 29.0 1.0")
    return "\n".join(lines) + "\n"


for name, (title, strap, via2) in CASES.items():
    with open(f"{name}.rects", "w") as output:
        output.write(case(title, strap, via2))
