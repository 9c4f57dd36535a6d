"""The flow's final gate netlist as SPICE of the kit's cells (python3 tools/cells_to_spice.py VERILOG DEF OUT).

Each instance becomes a call of the kit's subcircuit with the pins in the kit's order, VPWR and VPB
on VDD, VGND and VNB on VSS. The subcircuit's ports are VDD, VSS and the module's ports bit by bit,
a bus from its left index. The layout's physical-only cells (taps and fill) are not in the gate
netlist, so each one in the DEF must be a kit subcircuit without devices, or the conversion fails.
"""

import os
import re
import sys

from merge_fingers import logical_lines

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# the kit's output pins, the only ones that may be left open
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


class ConversionError(Exception):
    pass


def read_kit(text):
    """Each subcircuit's ports in order and its number of devices."""
    cells, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name, ports, devices = fields[1], [field for field in fields[2:] if "=" not in field], 0
        elif keyword == ".ends":
            if name is not None:
                cells[name] = (ports, devices)
            name = None
        elif name is not None and not keyword.startswith("."):
            devices += 1
    return cells


def spice_name(verilog_name):
    """A SPICE node or instance name: no escape, bit index after an underscore, word characters only."""
    name = verilog_name.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"\W", "_", name)


def read_verilog(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.DOTALL)
    if len(modules) != 1:
        raise ConversionError(f"{len(modules)} modules, one expected")
    statements = [statement.strip() for statement in modules[0].split(";")]
    header = re.fullmatch(r"(\S+)\s*\((.*)\)", statements[0], flags=re.DOTALL)
    if not header:
        raise ConversionError(f"unparsed module header {statements[0]!r}")
    name = header.group(1)
    order = [port.strip() for port in header.group(2).split(",")]
    widths, instances = {}, []
    for statement in statements[1:]:
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.*)", statement, flags=re.DOTALL)
        if declaration:
            if declaration.group(1) != "wire":
                for port in declaration.group(5).split(","):
                    if declaration.group(2):
                        left, right = int(declaration.group(3)), int(declaration.group(4))
                        step = -1 if left >= right else 1
                        widths[port.strip()] = [f"{port.strip()}[{bit}]" for bit in range(left, right + step, step)]
                    else:
                        widths[port.strip()] = [port.strip()]
            continue
        instance = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*)\)", statement, flags=re.DOTALL)
        if not instance:
            raise ConversionError(f"unparsed statement {statement[:60]!r}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+|[^()\s]*)\s*\)", instance.group(3)):
            if re.fullmatch(r"\d*'[bBhHdD]\w+|\d+", net):
                raise ConversionError(f"{instance.group(2)}: constant {net} on pin {pin}")
            pins[pin] = net
        instances.append((instance.group(1), instance.group(2), pins))
    if sorted(order) != sorted(widths):
        raise ConversionError(f"ports {order} and declarations {sorted(widths)} differ")
    ports = [bit for port in order for bit in widths[port]]
    return name, ports, instances


def read_def_components(text):
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, flags=re.DOTALL | re.MULTILINE)
    if not section:
        raise ConversionError("no COMPONENTS section in the DEF")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), flags=re.MULTILINE)


def convert(verilog, layout, kit):
    cells = read_kit(kit)
    name, ports, instances = read_verilog(verilog)
    nodes = {}

    def node(verilog_name):
        spice = spice_name(verilog_name)
        owner = nodes.setdefault(spice.lower(), verilog_name)
        if owner != verilog_name:
            raise ConversionError(f"nets {owner!r} and {verilog_name!r} are both {spice} in SPICE")
        return spice

    for supply in ("VDD", "VSS"):
        node(supply)
    lines = []
    used = set()
    for cell, instance, pins in instances:
        if cell not in cells:
            raise ConversionError(f"{instance}: {cell} is not a kit cell")
        kit_ports, _ = cells[cell]
        extra = set(pins) - set(kit_ports)
        if extra:
            raise ConversionError(f"{instance}: {cell} has no pin {', '.join(sorted(extra))}")
        connections = []
        for port in kit_ports:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
            elif pins.get(port):
                connections.append(node(pins[port]))
            elif port in OUTPUTS:
                connections.append(node(f"open_{spice_name(instance)}_{port}"))
            else:
                raise ConversionError(f"{instance}: input {port} of {cell} is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(connections)} {cell}")
        used.add(instance)

    # physical-only cells of the layout; DEF escapes characters inside a name, Verilog the whole name
    dropped = 0
    placed = {instance.replace("\\", "").strip() for instance in used}
    for instance, master in read_def_components(layout):
        if instance.replace("\\", "") in placed:
            continue
        if master not in cells:
            raise ConversionError(f"{instance}: {master} of the layout is not a kit cell")
        if cells[master][1]:
            raise ConversionError(f"{instance}: {master} has devices but is not in the gate netlist")
        dropped += 1

    header = [
        f"* {name} in the kit's cells, from the stock flow's final netlist (generated by tools/cells_to_spice.py)",
        f"* {len(lines)} cells; {dropped} taps and fill cells of the layout have no devices and are left out",
        "",
        f".subckt {name} VDD VSS {' '.join(node(port) for port in ports)}",
    ]
    return "\n".join(header + lines + [f".ends {name}", ""])


def main(arguments):
    if len(arguments) != 3:
        print("usage: cells_to_spice.py VERILOG DEF OUT", file=sys.stderr)
        return 2
    if not os.environ.get("PDK_ROOT"):
        print("cells_to_spice.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    verilog, layout, out = arguments
    try:
        with open(verilog) as handle:
            verilog_text = handle.read()
        with open(layout) as handle:
            layout_text = handle.read()
        with open(os.path.join(os.environ["PDK_ROOT"], KIT)) as handle:
            kit_text = handle.read()
        spice = convert(verilog_text, layout_text, kit_text)
    except (OSError, ConversionError) as error:
        print(f"cells_to_spice.py: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
