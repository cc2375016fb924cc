#!/usr/bin/env python3
# ==============================================================================
# net2sch.py  xschem leaf schematics from SPICE-card sources
# ==============================================================================

import argparse
import os
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"

# ------------------------------------------------------------------------------
# Device kinds
# ------------------------------------------------------------------------------

# kit symbol, node count and parameters of each source model
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8":     ("nfet_01v8",     4, ("W", "L", "nf")),
    "sky130_fd_pr__nfet_01v8_lvt": ("nfet_01v8_lvt", 4, ("W", "L", "nf")),
    "sky130_fd_pr__pfet_01v8":     ("pfet_01v8",     4, ("W", "L", "nf")),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfet_01v8_lvt", 4, ("W", "L", "nf")),
    "sky130_fd_pr__res_high_po":   ("res_high_po",   3, ("W", "L")),
    "sky130_fd_pr__cap_mim_m3_1":  ("cap_mim_m3_1",  2, ("W", "L")),
}

WIRE_CAP_PREFIX = "CW_"
WIRE_CAP_SYMBOL = "devices/capa.sym"
WIRE_CAP_PINS   = [("p", 0, -30), ("m", 0, 30)]

LABEL_SYMBOL = "devices/lab_pin.sym"
PORT_SYMBOL  = "devices/iopin.sym"

# ------------------------------------------------------------------------------
# Drawing grid
# ------------------------------------------------------------------------------

COLUMN_PITCH     = 560
ROW_PITCH        = 240
COMMENT_LINE     = 16
DEVICES_PER_ROW  = 6
SECTION_GAP      = 120
TITLE_HEIGHT     = 130
PORT_COLUMN      = -440
PORT_PITCH       = 40
STUB_VERTICAL    = 40
STUB_LEFT        = 60
STUB_RIGHT       = 200
COMMENT_WIDTH    = 56

TITLE_SIZE   = 0.6
COMMENT_SIZE = 0.25
NOTICE_SIZE  = 0.3

NUMBER        = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SPICE_NUMBER  = re.compile(
    r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*",
    re.IGNORECASE)
NET_NAME      = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+\-]*")
DEVICE_NAME   = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
RULE          = re.compile(r"\*\s*-{3,}\s*")
INLINE_TITLE  = re.compile(r"\*\s*-{3,}\s*(?P<title>[^-\s].*?)\s*-*\s*")
INLINE_REMARK = re.compile(r"\s\$(\s|$)")


class SourceError(Exception):
    pass


@dataclass
class Device:
    name:    str
    model:   str
    nodes:   list
    params:  dict
    comment: str


@dataclass
class Section:
    title:   str
    devices: list = field(default_factory=list)


@dataclass
class Cell:
    name:     str
    ports:    list
    sections: list

# ------------------------------------------------------------------------------
# Source parser
# ------------------------------------------------------------------------------


def join_continuations(text, path):
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not cards or cards[-1][1].startswith("*"):
                raise SourceError(f"{path}:{number}: continuation line with nothing to continue")
            first, previous = cards[-1]
            cards[-1] = (first, previous + " " + line[1:].strip())
        else:
            cards.append((number, line.strip()))
    return cards


def check_net(name, where):
    if not NET_NAME.fullmatch(name):
        raise SourceError(f"{where}: net name {name!r} is not allowed "
                          "(letters, digits, _ . + - only, xschem reads [ ] , : as bus syntax)")
    return name


def plain_number(key, value, where):
    if not NUMBER.fullmatch(value):
        raise SourceError(f"{where}: {key}={value} must be a plain number in um, without a suffix")
    if float(value) <= 0:
        raise SourceError(f"{where}: {key}={value} must be positive")
    return value


def parse_parameters(tokens, allowed, where):
    params = {}
    spelling = {name.lower(): name for name in allowed}
    for token in tokens:
        if "=" not in token:
            raise SourceError(f"{where}: expected KEY=VALUE, found {token!r}")
        key, value = token.split("=", 1)
        canonical = spelling.get(key.lower())
        if key.lower() in ("m", "mult"):
            if value not in ("1", "1.0"):
                raise SourceError(f"{where}: {key}={value} is not supported, mult is always 1")
            continue
        if canonical is None:
            raise SourceError(f"{where}: parameter {key!r} is not supported here "
                              f"(allowed: {' '.join(allowed)})")
        if canonical in params:
            raise SourceError(f"{where}: parameter {canonical} given twice")
        params[canonical] = value
    for key in ("W", "L"):
        if key not in params:
            raise SourceError(f"{where}: parameter {key} is missing")
        plain_number(key, params[key], where)
    if "nf" in allowed:
        params.setdefault("nf", "1")
        if not params["nf"].isdigit() or int(params["nf"]) < 1:
            raise SourceError(f"{where}: nf={params['nf']} must be a positive integer")
    return params


def parse_device(card, where):
    remark = INLINE_REMARK.search(card)
    comment = ""
    if remark:
        comment = card[remark.end():].strip()
        card = card[:remark.start()]
    tokens = card.split()
    name = tokens[0]
    if not DEVICE_NAME.fullmatch(name):
        raise SourceError(f"{where}: device name {name!r} is not allowed")

    if name.upper().startswith(WIRE_CAP_PREFIX):
        if len(tokens) != 4:
            raise SourceError(f"{where}: a wire cap is written {WIRE_CAP_PREFIX}name n1 n2 value")
        if not SPICE_NUMBER.fullmatch(tokens[3]):
            raise SourceError(f"{where}: capacitance {tokens[3]!r} is not a number")
        nodes = [check_net(node, where) for node in tokens[1:3]]
        return Device(name, "capa", nodes, {"value": tokens[3]}, comment)

    if name[0].upper() == "C":
        raise SourceError(f"{where}: an ideal capacitor must be named {WIRE_CAP_PREFIX}..., "
                          "real capacitors are sky130_fd_pr__cap_mim_m3_1 instances")
    if name[0].upper() != "X" or len(name) < 2:
        raise SourceError(f"{where}: device {name!r} must be an X instance or a {WIRE_CAP_PREFIX} cap")

    model_at = next((i for i, token in enumerate(tokens) if token.lower() in KIT_DEVICES), None)
    if model_at is None:
        raise SourceError(f"{where}: no supported model on the line "
                          f"(supported: {' '.join(KIT_DEVICES)})")
    model = tokens[model_at].lower()
    symbol, node_count, allowed = KIT_DEVICES[model]
    nodes = tokens[1:model_at]
    if len(nodes) != node_count:
        raise SourceError(f"{where}: {model} takes {node_count} nodes, found {len(nodes)}")
    nodes = [check_net(node, where) for node in nodes]
    params = parse_parameters(tokens[model_at + 1:], allowed, where)
    return Device(name, model, nodes, params, comment)


def section_title(cards, index):
    # Both `* --- Title` and a title line between two dash rules open a section.
    card = cards[index][1]
    match = INLINE_TITLE.fullmatch(card)
    if match:
        return match.group("title"), 1
    if RULE.fullmatch(card) and index + 2 < len(cards):
        middle, closing = cards[index + 1][1], cards[index + 2][1]
        if (middle.startswith("*") and not RULE.fullmatch(middle)
                and RULE.fullmatch(closing) and middle[1:].strip()):
            return middle[1:].strip(), 3
    return None, 1


def parse_source(path):
    cards = join_continuations(Path(path).read_text(), path)
    cell_name, ports, sections = None, None, [Section("")]
    names, ended = set(), False

    index = 0
    while index < len(cards):
        number, card = cards[index]
        where = f"{path}:{number}"
        lower = card.lower()

        if not card:
            index += 1
            continue

        if card.startswith("*"):
            title, used = section_title(cards, index)
            if title is not None:
                sections.append(Section(title))
            index += used
            continue

        if ended:
            raise SourceError(f"{where}: nothing but comments may follow .ends")

        if lower.startswith(".subckt"):
            if cell_name is not None:
                raise SourceError(f"{where}: one .subckt per source file")
            fields = card.split()
            if len(fields) < 3:
                raise SourceError(f"{where}: .subckt needs a name and at least one port")
            if any("=" in item or item.lower() == "params:" for item in fields[2:]):
                raise SourceError(f"{where}: subcircuit parameters are not supported")
            cell_name = fields[1]
            ports = [check_net(port, where) for port in fields[2:]]
            duplicates = {port for port in ports if ports.count(port) > 1}
            if duplicates:
                raise SourceError(f"{where}: port listed twice: {' '.join(sorted(duplicates))}")
        elif lower.split()[0] == ".ends":
            if cell_name is None:
                raise SourceError(f"{where}: .ends without .subckt")
            ended = True
        elif card.startswith("."):
            raise SourceError(f"{where}: control card {card.split()[0]} is not supported")
        else:
            if cell_name is None:
                raise SourceError(f"{where}: device before .subckt")
            device = parse_device(card, where)
            if device.name.lower() in names:
                raise SourceError(f"{where}: device {device.name} defined twice")
            names.add(device.name.lower())
            sections[-1].devices.append(device)
        index += 1

    if cell_name is None:
        raise SourceError(f"{path}: no .subckt card")
    if not ended:
        raise SourceError(f"{path}: no .ends card")
    if cell_name != Path(path).stem:
        raise SourceError(f"{path}: .subckt {cell_name} must match the file name {Path(path).stem}")
    sections = [section for section in sections if section.devices]
    if not sections:
        raise SourceError(f"{path}: no devices")

    used = {node for section in sections for device in section.devices for node in device.nodes}
    for port in ports:
        if port not in used:
            print(f"net2sch.py: warning: {path}: port {port} connects to no device", file=sys.stderr)
    return Cell(cell_name, ports, sections)

# ------------------------------------------------------------------------------
# Kit symbols
# ------------------------------------------------------------------------------


def symbol_pins(path):
    """Pins of an xschem symbol in netlist order, as (name, x, y)."""
    pins = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        fields = line.split(None, 6)
        x = (float(fields[2]) + float(fields[4])) / 2
        y = (float(fields[3]) + float(fields[5])) / 2
        name = re.search(r"\bname=(\S+)", fields[6])
        order = re.search(r"\bsim_pinnumber=(\d+)", fields[6])
        pins.append((int(order.group(1)) if order else len(pins), name.group(1), x, y))
    pins.sort(key=lambda pin: pin[0])
    return [(name, x, y) for _, name, x, y in pins]


def load_kit_pins(symbol_dir):
    pins = {}
    for model, (symbol, node_count, _) in KIT_DEVICES.items():
        path = Path(symbol_dir) / f"{symbol}.sym"
        if not path.is_file():
            raise SourceError(f"kit symbol {path} not found (set PDK_ROOT or --symbols)")
        pins[model] = symbol_pins(path)
        if len(pins[model]) != node_count:
            raise SourceError(f"{path}: expected {node_count} pins, found {len(pins[model])}")
    pins["capa"] = WIRE_CAP_PINS
    return pins

# ------------------------------------------------------------------------------
# Schematic writer
# ------------------------------------------------------------------------------


def escape_text(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def coordinate(value):
    return f"{value:g}"


def instance_properties(device):
    if device.model == "capa":
        return f"name={device.name} value={device.params['value']} m=1"
    symbol = KIT_DEVICES[device.model][0]
    name = device.name[1:]
    if device.model.endswith("cap_mim_m3_1"):
        return (f"name={name} model={symbol} W={device.params['W']} L={device.params['L']} "
                f"MF=1 spiceprefix=X")
    if device.model.endswith("res_high_po"):
        return (f"name={name} W={device.params['W']} L={device.params['L']} "
                f"model={symbol} spiceprefix=X mult=1")
    return (f"name={name}\nW={device.params['W']}\nL={device.params['L']}\n"
            f"nf={device.params['nf']}\nmult=1\nmodel={symbol}\nspiceprefix=X")


def symbol_reference(device):
    if device.model == "capa":
        return WIRE_CAP_SYMBOL
    return f"sky130_fd_pr/{KIT_DEVICES[device.model][0]}.sym"


def pin_stub(x, y, pin_x, pin_y):
    """Wire end and label orientation (rotation, flip) for one pin."""
    start_x, start_y = x + pin_x, y + pin_y
    if abs(pin_x) > abs(pin_y):
        if pin_x < 0:
            return start_x, start_y, start_x - STUB_LEFT, start_y, 0, 0
        return start_x, start_y, start_x + STUB_RIGHT, start_y, 0, 1
    step = -STUB_VERTICAL if pin_y < 0 else STUB_VERTICAL
    return start_x, start_y, start_x, start_y + step, 0, 1


def notice(source):
    return (f"Generated by tools/net2sch.py from {source}. "
            "Do not edit by hand, edit the source and run make schematics.")


def draw_schematic(cell, kit_pins, source):
    lines = [
        "v {" + XSCHEM_VERSION,
        f"* {notice(source)}",
        "}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
    ]
    wires, instances, texts = [], [], []
    labels = 0

    texts.append(f"T {{{escape_text(cell.name)}}} {PORT_COLUMN} {-2 * TITLE_HEIGHT} 0 0 "
                 f"{TITLE_SIZE} {TITLE_SIZE} {{}}")
    texts.append(f"T {{{escape_text(notice(source))}}} {PORT_COLUMN} {-2 * TITLE_HEIGHT + 50} 0 0 "
                 f"{NOTICE_SIZE} {NOTICE_SIZE} {{layer=8}}")

    # ports, in .subckt order
    for order, port in enumerate(cell.ports, start=1):
        y = PORT_PITCH * order
        instances.append(f"C {{{PORT_SYMBOL}}} {PORT_COLUMN} {y} 0 0 "
                         f"{{name=p{order} lab={port} sim_pinnumber={order}}}")

    # sections, stacked, in rows of devices
    y_section = 0
    for section in cell.sections:
        if section.title:
            texts.append(f"T {{{escape_text(section.title)}}} -120 {y_section} 0 0 "
                         f"{TITLE_SIZE} {TITLE_SIZE} {{}}")
        y_row = y_section + TITLE_HEIGHT
        rows = [section.devices[i:i + DEVICES_PER_ROW]
                for i in range(0, len(section.devices), DEVICES_PER_ROW)]
        for row in rows:
            comments = [textwrap.wrap(device.comment, COMMENT_WIDTH) for device in row]
            for column, (device, comment) in enumerate(zip(row, comments)):
                x = column * COLUMN_PITCH
                instances.append(f"C {{{symbol_reference(device)}}} {x} {y_row} 0 0 "
                                 f"{{{instance_properties(device)}}}")
                for node, (_, pin_x, pin_y) in zip(device.nodes, kit_pins[device.model]):
                    x1, y1, x2, y2, rotation, flip = pin_stub(x, y_row, pin_x, pin_y)
                    labels += 1
                    wires.append(f"N {coordinate(x1)} {coordinate(y1)} {coordinate(x2)} {coordinate(y2)} "
                                 f"{{lab={node}}}")
                    instances.append(f"C {{{LABEL_SYMBOL}}} {coordinate(x2)} {coordinate(y2)} "
                                     f"{rotation} {flip} {{name=l{labels} lab={node}}}")
                if comment:
                    texts.append(f"T {{{escape_text(chr(10).join(comment))}}} {x - 100} "
                                 f"{y_row + STUB_VERTICAL + 50} 0 0 {COMMENT_SIZE} {COMMENT_SIZE} {{}}")
            extra = max((len(comment) for comment in comments), default=0)
            y_row += ROW_PITCH + COMMENT_LINE * max(0, extra - 1)
        y_section = y_row + SECTION_GAP - TITLE_HEIGHT

    return "\n".join(lines + texts + wires + instances) + "\n"

# ------------------------------------------------------------------------------
# Symbol writer
# ------------------------------------------------------------------------------


def draw_symbol(cell, source):
    left = (len(cell.ports) + 1) // 2
    right = len(cell.ports) - left
    half_width = max(80, 10 * -(-(6 * max(len(port) for port in cell.ports) + 20) // 10))
    height = 20 * (max(left, right) + 1)
    top = -height // 2

    lines = [
        "v {" + XSCHEM_VERSION,
        f"* {notice(source)}",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        f"L 4 {-half_width} {top} {half_width} {top} {{}}",
        f"L 4 {half_width} {top} {half_width} {top + height} {{}}",
        f"L 4 {half_width} {top + height} {-half_width} {top + height} {{}}",
        f"L 4 {-half_width} {top + height} {-half_width} {top} {{}}",
    ]
    pin_end = half_width + 20
    for order, port in enumerate(cell.ports):
        if order < left:
            y = top + 20 * (order + 1)
            lines.append(f"L 7 {-pin_end} {y} {-half_width} {y} {{}}")
            lines.append(f"B 5 {-pin_end - 2.5} {y - 2.5} {-pin_end + 2.5} {y + 2.5} "
                         f"{{name={port} dir=inout}}")
            lines.append(f"T {{{port}}} {-half_width + 5} {y - 4} 0 0 0.2 0.2 {{}}")
        else:
            y = top + 20 * (order - left + 1)
            lines.append(f"L 7 {half_width} {y} {pin_end} {y} {{}}")
            lines.append(f"B 5 {pin_end - 2.5} {y - 2.5} {pin_end + 2.5} {y + 2.5} "
                         f"{{name={port} dir=inout}}")
            lines.append(f"T {{{port}}} {half_width - 5} {y - 4} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_width} {top - 30} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half_width} {top + height + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def source_label(path):
    try:
        return Path(path).resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return Path(path).as_posix()


def main(argv=None):
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    parser = argparse.ArgumentParser(
        prog="net2sch.py",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Write the xschem schematic design/CELL.sch and symbol design/CELL.sym "
                    "of each leaf source design/leaf/CELL.cir.",
        epilog=textwrap.dedent("""\
            source cards:
              .subckt CELL port ...      ports in netlist and symbol pin order
              * --- Title                section title placed above its devices
              XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=30 L=0.5 nf=6 $ comment
              XR1 r0 r1 b sky130_fd_pr__res_high_po W=0.35 L=10 $ comment
              XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ comment
              CW_name n1 n2 20f $ comment
              .ends

            The fets can be nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt.
            W (total width) and L are plain numbers in um, nf defaults to 1 and
            mult is always 1. CW_ cards are ideal wire-load capacitors. The text
            after $ is placed next to the device. A title line between two
            '* ----' rules also opens a section, and other comments are ignored.
            Lines starting with + continue the card above.

            examples:
              tools/net2sch.py design/leaf/*.cir
              tools/net2sch.py --check design/leaf/*.cir
            """))
    parser.add_argument("sources", nargs="+", type=Path, metavar="CELL.cir",
                        help="leaf source files")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "design",
                        help="folder for CELL.sch and CELL.sym (default: design/)")
    parser.add_argument("--symbols", type=Path,
                        default=Path(pdk_root) / "sky130A/libs.tech/xschem/sky130_fd_pr",
                        help="kit symbol folder (default: $PDK_ROOT/sky130A/libs.tech/xschem/sky130_fd_pr)")
    parser.add_argument("--check", action="store_true",
                        help="write nothing, fail if a generated file is missing or out of date")
    args = parser.parse_args(argv)

    try:
        kit_pins = load_kit_pins(args.symbols)
        outputs = {}
        for source in args.sources:
            cell = parse_source(source)
            label = source_label(source)
            outputs[args.out / f"{cell.name}.sch"] = draw_schematic(cell, kit_pins, label)
            outputs[args.out / f"{cell.name}.sym"] = draw_symbol(cell, label)
    except (SourceError, OSError) as error:
        print(f"net2sch.py: {error}", file=sys.stderr)
        return 2

    stale = []
    for path, text in outputs.items():
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(path)
        else:
            # Replace atomically, xschem may be reading the old file in a parallel make.
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f".{path.name}.{os.getpid()}")
            partial.write_text(text)
            os.replace(partial, path)
            print(f"wrote {source_label(path)}")
    for path in stale:
        print(f"net2sch.py: {source_label(path)} is missing or out of date", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
