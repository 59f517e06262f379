"""Writing the xschem schematic and symbol of the ptat_bias block from its sizing file."""

import re
from pathlib import Path

from cowgm import CowgmError, ptat, write_files
from cowgm.bias_netlist import checked_parts
from cowgm.schematic import DEVICE_ATTRIBUTES, PIN_DIRECTIONS, header, kit_symbol_pins, wire
from cowgm.sizes import size_text

KIT_PREFIX = "sky130_fd_pr__"

# The kit's symbol of each kind, with its pins in the order of the part's nets. xschem
# writes the resistor's M pin first, so M takes r0.
KIT_SYMBOLS = {
    "nfet": ("nfet_01v8.sym", ("D", "G", "S", "B")),
    "pfet": ("pfet_01v8.sym", ("D", "G", "S", "B")),
    "native": ("nfet_05v0_nvt.sym", ("D", "G", "S", "B")),
    "pnp": ("pnp_05v5.sym", ("collector", "base", "emitter")),
    "res": ("res_xhigh_po_0p35.sym", ("M", "P", "B")),
}

PORT_SYMBOLS = {
    "vdd": "iopin.sym",
    "vss": "iopin.sym",
    "iout": "opin.sym",
    **{f"trim{bit}": "ipin.sym" for bit in range(ptat.TRIM_BITS)},
}

# Labelled areas, each a list of rows; a row holds the parts whose names match its pattern
AREAS = {
    "core": (r"P1_\d+", r"P2_\d+"),
    "amplifier": (r"PA_\d+", r"PB_\d+", r"P4_\d+", r"M[ABTD]"),
    "output and trim": (r"P3B_\d+", *(rf"P3L{bit}_\d+|S{bit}" for bit in range(ptat.TRIM_BITS))),
    "start-up": (r"U\d+",),
    "pnp pair": (r"Q1(_\d+)?", r"Q2_\d+"),
    "resistor": (r"R\d+",),
}
# Areas side by side, top to bottom
AREA_ROWS = (("core", "amplifier"), ("output and trim", "start-up"), ("pnp pair", "resistor"))

COLUMNS = 6
PITCH_X = 260
PITCH_Y = 180
# Room inside an area's frame around its devices and their labels
FRAME_LEFT = 120
FRAME_RIGHT = 160
FRAME_TOP = 140
FRAME_BOTTOM = 100
AREA_GAP = 120
TITLE_SIZE = 0.8
# The ports stand in a narrow frame of their own left of the areas
PORT_FRAME_WIDTH = 240
PORT_X = 140
PORT_PITCH = 60

# Wires from a pin to its label; a label right of a MOS body pin needs room past the symbol's texts
STUB = 20
SIDE_STUB = 40

def _model_attribute(part):
    if not part.model.startswith(KIT_PREFIX):
        raise CowgmError(f"{part.name}: model {part.model} is not one of the kit's {KIT_PREFIX} devices")
    return part.model.removeprefix(KIT_PREFIX)


def _attributes(part):
    model = _model_attribute(part)
    if part.kind in ("nfet", "pfet", "native"):
        lines = (f"name={part.name}", f"W={size_text(part.w)}", f"L={size_text(part.l)}", *DEVICE_ATTRIBUTES,
                 f"model={model}", "spiceprefix=X")
        return "\n".join(lines) + "\n"
    if part.kind == "pnp":
        return f"name={part.name} model={model} m=1 spiceprefix=X"
    return f"name={part.name} L={size_text(part.l)} model={model} mult=1 spiceprefix=X"


def _areas(parts):
    """The parts of each area, row by row, every part in exactly one row."""
    rows = {}
    placed = {}
    for area, patterns in AREAS.items():
        rows[area] = []
        for pattern in patterns:
            row = [part for part in parts if re.fullmatch(pattern, part.name)]
            for part in row:
                if part.name in placed:
                    raise CowgmError(f"{part.name} falls in both {placed[part.name]} and {area}")
                placed[part.name] = area
            if row:
                rows[area].append(row)
    left = [part.name for part in parts if part.name not in placed]
    if left:
        raise CowgmError(f"no area of the drawing takes {', '.join(left)}")
    return rows


def _stub(pin_x, pin_y):
    """End of the wire from a pin at (pin_x, pin_y) from the symbol's origin, and the label's flip."""
    if pin_y and abs(pin_y) >= abs(pin_x):
        return (pin_x, pin_y + (STUB if pin_y > 0 else -STUB)), 1
    if pin_x < 0:
        return (pin_x - STUB, pin_y), 0
    return (pin_x + SIDE_STUB, pin_y), 1


def _frame(left, top, width, height, title):
    right, bottom = left + width, top + height
    lines = [f"L 4 {x1} {y1} {x2} {y2} {{dash=5}}\n" for x1, y1, x2, y2 in (
        (left, top, right, top), (left, top, left, bottom), (left, bottom, right, bottom), (right, top, right, bottom))]
    return lines, f"T {{{title}}} {left + 20} {top + 20} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}\n"


def _places(rows):
    """Top left corner, width and height of each area's frame, with the areas of a page row sharing a top."""
    sizes = {}
    for area, area_rows in rows.items():
        # an area left empty keeps a frame of one place
        columns = max((min(len(row), COLUMNS) for row in area_rows), default=1)
        lines = max(sum(-(-len(row) // COLUMNS) for row in area_rows), 1)
        sizes[area] = (FRAME_LEFT + (columns - 1) * PITCH_X + FRAME_RIGHT,
                       FRAME_TOP + (lines - 1) * PITCH_Y + FRAME_BOTTOM)
    column_widths = [max(sizes[page_row[index]][0] for page_row in AREA_ROWS) for index in range(2)]
    places = {}
    top = 0
    for page_row in AREA_ROWS:
        left = 0
        for index, area in enumerate(page_row):
            places[area] = (left, top, *sizes[area])
            left += column_widths[index] + AREA_GAP
        top += max(sizes[area][1] for area in page_row) + AREA_GAP
    return places


def _schematic(sizing, parts):
    pins = {kind: kit_symbol_pins(sizing.kit, *KIT_SYMBOLS[kind]) for kind in {part.kind for part in parts}}
    rows = _areas(parts)
    frames, titles, wires, instances, labels = [], [], [], [], []

    # ports
    port_left = -AREA_GAP - PORT_FRAME_WIDTH
    lines, title = _frame(port_left, 0, PORT_FRAME_WIDTH, FRAME_TOP + len(ptat.PORTS) * PORT_PITCH, "ports")
    frames += lines
    titles.append(title)
    ports = [f"C {{{PORT_SYMBOLS[port]}}} {port_left + PORT_X} {FRAME_TOP + index * PORT_PITCH} 0 0 "
             f"{{name=p{index + 1} lab={port}}}\n"
             for index, port in enumerate(ptat.PORTS)]

    # devices row by row in their areas, each pin on a short wire to a label of its net
    for area, (left, top, width, height) in _places(rows).items():
        lines, title = _frame(left, top, width, height, area)
        frames += lines
        titles.append(title)
        line = 0
        for row in rows[area]:
            for start in range(0, len(row), COLUMNS):
                y = top + FRAME_TOP + line * PITCH_Y
                for column, part in enumerate(row[start:start + COLUMNS]):
                    x = left + FRAME_LEFT + column * PITCH_X
                    symbol, pin_names = KIT_SYMBOLS[part.kind]
                    instances.append(f"C {{sky130_fd_pr/{symbol}}} {x} {y} 0 0 {{{_attributes(part)}}}\n")
                    for pin, net in zip(pin_names, part.nets):
                        pin_x, pin_y = pins[part.kind][pin]
                        (end_x, end_y), flip = _stub(pin_x, pin_y)
                        wires.append(wire((x + pin_x, y + pin_y), (x + end_x, y + end_y), net))
                        labels.append((x + end_x, y + end_y, flip, net))
                line += 1

    label_records = [
        f"C {{lab_pin.sym}} {size_text(x)} {size_text(y)} 0 {flip} {{name=l{index + 1} sig_type=std_logic lab={net}}}\n"
        for index, (x, y, flip, net) in enumerate(labels)
    ]

    # xschem saves lines, texts and wires ahead of instances, and a file read and saved again must not change
    opening = [header(sizing.source), "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    return "".join(opening + frames + titles + wires + ports + instances + label_records)


def _pin_places():
    """Pin centres of the block's symbol: supplies on top and bottom, trims left, iout right."""
    places = {"vdd": (0, -80), "vss": (0, 80), "iout": (90, 0)}
    for bit in range(ptat.TRIM_BITS):
        places[f"trim{bit}"] = (-90, -45 + 30 * bit)
    if set(places) != set(ptat.PORTS):
        raise CowgmError("no symbol pin places for the ports of ptat_bias")
    return places


def _symbol(sizing):
    places = _pin_places()
    lines = [
        header(sizing.source),
        "G {}\n",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
        "V {}\n",
        "S {}\n",
        "E {}\n",
        "L 4 -70 -60 70 -60 {}\nL 4 -70 -60 -70 60 {}\nL 4 -70 60 70 60 {}\nL 4 70 -60 70 60 {}\n",
    ]

    # pin stubs, then pins in port order, which sets the order of the subcircuit's ports
    for port in ptat.PORTS:
        x, y = places[port]
        if x:
            inner = 70 if x > 0 else -70
            lines.append(f"L 4 {min(x, inner)} {y} {max(x, inner)} {y} {{}}\n")
        else:
            inner = 60 if y > 0 else -60
            lines.append(f"L 4 0 {min(y, inner)} 0 {max(y, inner)} {{}}\n")
    for port in ptat.PORTS:
        x, y = places[port]
        direction = PIN_DIRECTIONS[PORT_SYMBOLS[port]]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}\n")

    # pin names inside the body, then the cell and instance names
    for port in ptat.PORTS:
        x, y = places[port]
        if x < 0:
            lines.append(f"T {{{port}}} -65 {y - 6} 0 0 0.2 0.2 {{}}\n")
        elif x > 0:
            lines.append(f"T {{{port}}} 65 {y - 6} 0 1 0.2 0.2 {{}}\n")
        else:
            lines.append(f"T {{{port}}} 5 {-55 if y < 0 else 43} 0 0 0.2 0.2 {{}}\n")
    lines.append("T {@symname} -70 65 0 0 0.25 0.25 {}\n")
    lines.append("T {@name} -70 -80 0 0 0.25 0.25 {}\n")
    return "".join(lines)


def write(sizing, out_folder):
    """Write CELL.sch and CELL.sym into out_folder and return their paths."""
    folder = Path(out_folder)
    parts = checked_parts(sizing)
    texts = {
        folder / f"{sizing.cell}.sch": _schematic(sizing, parts),
        folder / f"{sizing.cell}.sym": _symbol(sizing),
    }
    write_files(texts)
    return list(texts)
