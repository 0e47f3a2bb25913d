#!/usr/bin/env python3
# ------------------------------------------------------------------
#  cir2sch.py   types cell sources out as xschem views
# ------------------------------------------------------------------
import argparse
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

XSCHEM_VERSION = "3.4.7"
ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
#  device kinds
# ------------------------------------------------------------------


@dataclass(frozen=True)
class Kind:
    symbol: str               # library reference of the symbol
    library: str              # "kit" or "devices"
    pins: tuple               # symbol pin names in .cir order
    required: tuple           # parameters the line must give
    optional: dict            # parameters with their defaults
    unity: tuple              # parameters allowed only as 1
    attributes: tuple         # instance attributes, in order


MOS_PINS = ("D", "G", "S", "B")
RESISTOR_PINS = ("P", "M", "B")

KINDS = {}
for _model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
    KINDS[_model] = Kind(f"sky130_fd_pr/{_model}.sym", "kit", MOS_PINS,
                         ("W", "L"), {"nf": "1"}, ("mult", "m"),
                         ("name", "W", "L", "nf", "mult", "model", "spiceprefix"))
KINDS["res_high_po"] = Kind("sky130_fd_pr/res_high_po.sym", "kit", RESISTOR_PINS,
                            ("W", "L"), {}, ("mult", "m"),
                            ("name", "W", "L", "mult", "model", "spiceprefix"))
for _width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
    KINDS[f"res_high_po_{_width}"] = Kind(f"sky130_fd_pr/res_high_po_{_width}.sym", "kit", RESISTOR_PINS,
                                          ("L",), {}, ("mult", "m"),
                                          ("name", "L", "mult", "model", "spiceprefix"))
KINDS["cap_mim_m3_1"] = Kind("sky130_fd_pr/cap_mim_m3_1.sym", "kit", ("c0", "c1"),
                             ("W", "L"), {"MF": "1"}, ("MF",),
                             ("name", "model", "W", "L", "MF", "spiceprefix"))
WIRE_LOAD = Kind("devices/capa.sym", "devices", ("p", "m"),
                 ("value",), {}, (), ("name", "value", "m"))
WIRE_LOAD_REASON = "estimated wire load"

KIT_PREFIX = "sky130_fd_pr__"
JUNCTION_KEYS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")
CANONICAL_KEYS = {"w": "W", "l": "L", "nf": "nf", "m": "m", "mult": "mult", "mf": "MF"}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*", re.I)
NET = re.compile(r"[A-Za-z0-9_]+")
CELL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# ------------------------------------------------------------------
#  cell source
# ------------------------------------------------------------------


class CellError(Exception):
    pass


@dataclass
class Device:
    name: str                 # xschem name, without the spice prefix
    prefix: str               # "X" for kit devices, "" for wire loads
    kind: Kind
    nets: list
    parameters: dict
    reason: str
    line: int


@dataclass
class Group:
    label: str
    devices: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    source: str
    ports: list
    groups: list


def split_reason(text):
    match = re.search(r"(^|\s)\$", text)
    if not match:
        return text.strip(), ""
    return text[:match.start()].strip(), text[match.end():].strip()


def is_unity(value):
    return NUMBER.fullmatch(value) is not None and re.fullmatch(r"[+-]?(1|1\.0*)", value) is not None


def parse_parameters(words, where):
    parameters = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise CellError(f"{where}: expected NAME=VALUE, found '{word}'")
        if key.lower() in JUNCTION_KEYS:
            raise CellError(f"{where}: '{word}' is not written in a cell source, the kit symbol supplies it")
        key = CANONICAL_KEYS.get(key.lower())
        if key is None:
            raise CellError(f"{where}: unknown parameter '{word}'")
        if key in parameters:
            raise CellError(f"{where}: parameter {key} given twice")
        parameters[key] = value
    return parameters


def parse_device(text, reason, where, number):
    words = re.sub(r"\s*=\s*", "=", text).split()
    instance = words[0]
    if len(instance) < 2:
        raise CellError(f"{where}: instance name '{instance}' has nothing after its device letter")

    if instance[0] in "Cc":
        if len(words) != 4:
            raise CellError(f"{where}: a wire load is 'CNAME net net value', found {len(words)} fields")
        if reason.lower() != WIRE_LOAD_REASON:
            raise CellError(f"{where}: capacitor {instance} lacks the comment '$ {WIRE_LOAD_REASON}'")
        if not NUMBER.fullmatch(words[3]):
            raise CellError(f"{where}: capacitor {instance} has no numeric value")
        return Device(instance, "", WIRE_LOAD, words[1:3], {"value": words[3], "m": "1"}, "", number)

    if instance[0] not in "Xx":
        raise CellError(f"{where}: unknown device '{instance}' (kit devices are X lines, wire loads C lines)")
    models = [index for index, word in enumerate(words) if word.lower().startswith(KIT_PREFIX)]
    if len(models) != 1:
        raise CellError(f"{where}: expected exactly one {KIT_PREFIX} model on the line, found {len(models)}")
    position = models[0]
    model = words[position][len(KIT_PREFIX):]
    kind = KINDS.get(model)
    if kind is None:
        raise CellError(f"{where}: unknown device model {words[position]}")
    nets = words[1:position]
    if len(nets) != len(kind.pins):
        raise CellError(f"{where}: {model} takes {len(kind.pins)} pins ({' '.join(kind.pins)}), found {len(nets)}")

    given = parse_parameters(words[position + 1:], where)
    parameters = {}
    for key, value in given.items():
        if key in kind.unity:
            if not is_unity(value):
                raise CellError(f"{where}: {key}={value} is not allowed, draw independent units as separate instances")
        elif key not in kind.required and key not in kind.optional:
            raise CellError(f"{where}: {model} takes no parameter {key}")
        else:
            parameters[key] = value
    for key in kind.required:
        if key not in parameters:
            raise CellError(f"{where}: {model} needs {key}=")
        if not NUMBER.fullmatch(parameters[key]):
            raise CellError(f"{where}: {key}={parameters[key]} is not a number")
    if "nf" in parameters and not re.fullmatch(r"[1-9]\d*", parameters["nf"]):
        raise CellError(f"{where}: nf={parameters['nf']} is not a positive integer")
    for key, value in kind.optional.items():
        parameters.setdefault(key, value)
    if "mult" in kind.attributes:
        parameters["mult"] = "1"
    parameters["model"] = model
    parameters["spiceprefix"] = "X"
    return Device(instance[1:], "X", kind, nets, parameters, reason, number)


def logical_lines(path):
    """Source lines with '+' continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines and lines[-1][1] and not lines[-1][1].startswith("*"):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def read_cell(path, shown):
    errors = []
    name, ports, groups = None, [], [Group("")]
    label_open = False
    state = "before"

    for number, text in logical_lines(path):
        where = f"{shown}:{number}"
        try:
            if not text:
                label_open = False
                continue
            if text.startswith("*"):
                if state == "inside":
                    label = text[1:].strip()
                    if label_open and not groups[-1].devices:
                        groups[-1].label += "\n" + label
                    else:
                        groups.append(Group(label))
                    label_open = True
                continue
            label_open = False
            body, reason = split_reason(text)
            words = body.split()
            keyword = words[0].lower() if words else ""

            if state == "before":
                if keyword != ".subckt":
                    raise CellError(f"{where}: expected .subckt, found '{text}'")
                if len(words) < 2:
                    raise CellError(f"{where}: .subckt without a name")
                name, ports = words[1], words[2:]
                if not CELL.fullmatch(name) or name != path.stem:
                    raise CellError(f"{where}: subcircuit '{name}' must be named after its file ({path.stem})")
                if any("=" in port for port in ports):
                    raise CellError(f"{where}: .subckt parameters are not supported")
                for port in ports:
                    if not NET.fullmatch(port):
                        raise CellError(f"{where}: port name '{port}' is not plain letters, digits and _")
                if len(set(ports)) != len(ports):
                    raise CellError(f"{where}: a port is listed twice")
                state = "inside"
            elif state == "inside":
                if keyword == ".ends":
                    state = "after"
                elif keyword.startswith("."):
                    raise CellError(f"{where}: control line '{words[0]}' is not allowed in a cell source")
                else:
                    device = parse_device(body, reason, where, number)
                    for net in device.nets:
                        if not NET.fullmatch(net):
                            raise CellError(f"{where}: net name '{net}' is not plain letters, digits and _")
                    groups[-1].devices.append(device)
            else:
                raise CellError(f"{where}: text after .ends")
        except CellError as error:
            errors.append(str(error))

    if state == "before" and not errors:
        errors.append(f"{shown}: no .subckt line")
    elif state == "inside":
        errors.append(f"{shown}: .subckt {name} has no .ends")
    devices = [device for group in groups for device in group.devices]
    if state != "before" and not devices and not errors:
        errors.append(f"{shown}: .subckt {name} holds no devices")

    seen = {}
    for device in devices:
        key = (device.prefix + device.name).lower()
        if key in seen:
            errors.append(f"{shown}:{device.line}: instance {device.prefix}{device.name} is also on line {seen[key]}")
        seen.setdefault(key, device.line)
    spellings = {}
    for net in ports + [net for device in devices for net in device.nets]:
        first = spellings.setdefault(net.lower(), net)
        if first != net:
            errors.append(f"{shown}: nets '{first}' and '{net}' differ only in case")
            spellings[net.lower()] = net

    if errors:
        raise CellError("\n".join(errors))
    return Cell(name, shown, ports, [group for group in groups if group.devices or group.label])

# ------------------------------------------------------------------
#  symbol pins
# ------------------------------------------------------------------


def braced(text, start):
    """The text between the brace at start and its partner, and the index after it."""
    depth, index = 0, start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise ValueError("unbalanced braces")


def symbol_pins(path):
    text = path.read_text()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        attributes, _ = braced(text, match.end())
        name = re.search(r"(?:^|\s)name=(\S+)", attributes)
        if name:
            x1, y1, x2, y2 = (float(value) for value in match.groups())
            pins[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def library_folders(pdk_root, pdk):
    kit = Path(pdk_root) / pdk / "libs.tech" / "xschem"
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        binary = shutil.which("xschem")
        share = Path(binary).resolve().parent.parent / "share" / "xschem" if binary else None
    devices = Path(share) / "xschem_library" if share else None
    return {"kit": kit, "devices": devices}


def load_pins(kinds, folders):
    pins = {}
    for kind in kinds:
        folder = folders[kind.library]
        if folder is None:
            raise CellError("xschem is not on PATH and XSCHEM_SHAREDIR is not set, so devices/ symbols cannot be read")
        path = folder / kind.symbol
        if not path.is_file():
            raise CellError(f"symbol {path} not found")
        found = symbol_pins(path)
        missing = [name for name in kind.pins if name not in found]
        if missing:
            raise CellError(f"symbol {path} has no pin {' '.join(missing)}")
        pins[kind.symbol] = found
    return pins

# ------------------------------------------------------------------
#  xschem writers
# ------------------------------------------------------------------

COLUMN = 440                  # device pitch across
ROW = 220                     # device pitch down
COLUMNS = 4                   # devices in one row of a group
GROUP_GAP = 120               # room for a group label above the top stubs
PORT_X = -360                 # column of the iopins
PORT_PITCH = 40
STUB = 20                     # wire from a top or bottom pin to its label
SIDE_STUB = 120               # wire from a right pin, clear of the symbol text


def escape_text(content):
    return re.sub(r"([\\{}])", r"\\\1", content)


def header(file_name, description, source):
    return (f"v {{xschem version={XSCHEM_VERSION} file_version=1.2\n"
            "* ------------------------------------------------------------------\n"
            f"*  {file_name}   {description}\n"
            "* ------------------------------------------------------------------\n"
            f"* Typed out by tools/cir2sch.py from {source}. Edit the .cir and\n"
            "* rerun make schematics, never this file by hand.\n"
            "}\n"
            "G {}\n")


def instance(symbol, x, y, flip, attributes):
    body = "\n".join(f"{key}={value}" for key, value in attributes)
    return f"C {{{symbol}}} {x:g} {y:g} 0 {flip} {{{body}}}\n"


def text(content, x, y, size):
    return f"T {{{escape_text(content)}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}\n"


def wire(x1, y1, x2, y2):
    return f"N {x1:g} {y1:g} {x2:g} {y2:g} {{}}\n"


def pin_ends(positions):
    """Label position and flip for each pin, leading the label away from the symbol body."""
    xs = [x for x, _ in positions.values()]
    ys = [y for _, y in positions.values()]
    ends = {}
    for name, (x, y) in positions.items():
        if y == min(ys) and y < 0:
            ends[name] = (x, y - STUB, 1)
        elif y == max(ys) and y > 0:
            ends[name] = (x, y + STUB, 1)
        elif x == min(xs) and x < 0:
            ends[name] = (x, y, 0)
        else:
            ends[name] = (x + SIDE_STUB, y, 1)
    return ends


def write_schematic(cell, pins):
    lines = [header(f"{cell.name}.sch", "schematic of the cell", cell.source), "K {}\nV {}\nS {}\nE {}\n"]
    lines.append(text(f"{cell.name}   typed out by tools/cir2sch.py from {cell.source}, do not edit by hand",
                      PORT_X, -GROUP_GAP - 70, 0.5))
    labels = 0

    # ports
    lines.append(text("ports", PORT_X, 10 - GROUP_GAP, 0.4))
    for index, port in enumerate(cell.ports):
        lines.append(instance("devices/iopin.sym", PORT_X, index * PORT_PITCH, 0,
                              [("name", f"p{index + 1}"), ("lab", port)]))

    # device groups
    top = 0
    for group in cell.groups:
        if group.label:
            lines.append(text(group.label, 0, top + 10 - GROUP_GAP - 20 * group.label.count("\n"), 0.4))
        for index, device in enumerate(group.devices):
            kind = device.kind
            x = (index % COLUMNS) * COLUMN + 80
            y = top + (index // COLUMNS) * ROW
            attributes = [("name", device.name)] + [(key, device.parameters[key]) for key in kind.attributes[1:]]
            lines.append(instance(kind.symbol, x, y, 0, attributes))
            ends = pin_ends(pins[kind.symbol])
            for pin, net in zip(kind.pins, device.nets):
                pin_x, pin_y = pins[kind.symbol][pin]
                end_x, end_y, flip = ends[pin]
                if (end_x, end_y) != (pin_x, pin_y):
                    lines.append(wire(x + pin_x, y + pin_y, x + end_x, y + end_y))
                labels += 1
                lines.append(instance("devices/lab_pin.sym", x + end_x, y + end_y, flip,
                                      [("name", f"l{labels}"), ("lab", net)]))
            if device.reason:
                lines.append(text(device.reason, x - 40, y + 70, 0.25))
        rows = (len(group.devices) + COLUMNS - 1) // COLUMNS
        top += max(rows, 1) * ROW + GROUP_GAP
    return "".join(lines)


def write_symbol(cell):
    left = cell.ports[:(len(cell.ports) + 1) // 2]
    right = cell.ports[len(left):]
    widest = max([len(port) for port in cell.ports] + [len(cell.name) // 2, 4])
    half_width = 10 * ((widest * 9 + 29) // 10) + 20
    height = 20 * max(len(left), len(right), 1)
    top = -height // 2 - 10
    bottom = top + height + 20

    lines = [header(f"{cell.name}.sym", "symbol of the cell", cell.source),
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n",
             f"P 4 5 {-half_width} {top} {half_width} {top} {half_width} {bottom} {-half_width} {bottom}"
             f" {-half_width} {top} {{}}\n"]
    for side, ports in ((-1, left), (1, right)):
        for row, port in enumerate(ports):
            y = top + 20 + 20 * row
            pin_x = side * (half_width + 20)
            number = cell.ports.index(port) + 1
            lines.append(f"L 4 {pin_x} {y} {side * half_width} {y} {{}}\n")
            lines.append(f"B 5 {pin_x - 2.5:g} {y - 2.5:g} {pin_x + 2.5:g} {y + 2.5:g} "
                         f"{{name={port} dir=inout pinnumber={number}}}\n")
            anchor = 0 if side < 0 else 1
            lines.append(f"T {{{port}}} {side * (half_width - 5)} {y - 6} 0 {anchor} 0.2 0.2 {{}}\n")
    lines.append(f"T {{@symname}} {-half_width} {top - 30} 0 0 0.3 0.3 {{}}\n")
    lines.append(f"T {{@name}} {-half_width} {bottom + 5} 0 0 0.2 0.2 {{}}\n")
    return "".join(lines)

# ------------------------------------------------------------------
#  command line
# ------------------------------------------------------------------


def shown_path(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def convert(path, out_folder, folders):
    cell = read_cell(path, shown_path(path))
    kinds = {device.kind.symbol: device.kind for group in cell.groups for device in group.devices}
    pins = load_pins([kinds[symbol] for symbol in sorted(kinds)], folders)
    out_folder.mkdir(parents=True, exist_ok=True)
    for suffix, content in ((".sch", write_schematic(cell, pins)), (".sym", write_symbol(cell))):
        target = out_folder / f"{cell.name}{suffix}"
        scratch = target.with_name(target.name + ".tmp")
        scratch.write_text(content)
        scratch.replace(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type cells/CELL.cir out as xschem/CELL.sch and CELL.sym.")
    parser.add_argument("sources", nargs="+", type=Path, metavar="CELL.cir")
    parser.add_argument("-o", "--out", type=Path, default=ROOT / "xschem", help="folder for .sch and .sym")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT") or "/opt/pdk")
    parser.add_argument("--pdk", default=os.environ.get("PDK") or "sky130A")
    arguments = parser.parse_args(argv)

    folders = library_folders(arguments.pdk_root, arguments.pdk)
    failed = False
    for source in arguments.sources:
        try:
            if not source.is_file():
                raise CellError(f"{source}: no such file")
            convert(source, arguments.out, folders)
        except CellError as error:
            print(f"cir2sch: {error}".replace("\n", "\ncir2sch: "), file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
