"""A flat gate-level Verilog netlist of kit cells as a SPICE subcircuit with explicit supplies."""

import argparse
import re
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(text):
    """{cell: [ports]} of every .subckt in the kit's SPICE."""
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text)}


def kit_empty(text):
    """Cells whose .subckt holds no device, such as fill and well taps."""
    found = set()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        body = [line for line in match[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]
        if not body:
            found.add(match[1])
    return found


def _bits(name, width):
    return [name] if width is None else [f"{name}[{bit}]" for bit in range(width[0], width[1] - 1, -1)]


def _node(net):
    return net.replace("[", "_").replace("]", "").replace("\\", "").replace(".", "_")


def convert(verilog, ports_of, name, empty=frozenset(), ports=None):
    """SPICE text of the netlist's module. Assignments merge nets; every pin of a cell must be known.
    Instances of the empty cells are left out and counted in a comment. The subcircuit's ports follow
    ports where it is given, which must name the module's ports exactly."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        raise ValueError("no module in the netlist")
    order = [word.strip() for word in module[2].split(",")]
    body = module[3]
    widths = {}
    for kind, msb, lsb, names in re.findall(r"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body):
        for port in names.split(","):
            widths[port.strip()] = (int(msb), int(lsb)) if msb else None
    if missing := [port for port in order if port not in widths]:
        raise ValueError(f"ports without a direction: {missing}")
    if ports is not None:
        if sorted(ports) != sorted(order):
            raise ValueError(f"the port order {ports} does not name the module's ports {order}")
        order = list(ports)

    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    port_nodes = {_node(bit) for port in order for bit in _bits(port, widths[port])}
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*([^;]+);", body):
        if re.fullmatch(r"\d+'[bhd]\w+", right.strip()):
            raise ValueError(f"constant assignment to {left}: map constants to tie cells first")
        left, right = find(_node(left)), find(_node(right.strip()))
        # a port keeps its own name
        if left in port_nodes:
            parent[right] = left
        else:
            parent[left] = right

    lines, count, left_out = [], 0, {}
    for cell, instance, pins in re.findall(r"\b(sky130_\w+)\s+(\S+)\s*\((.*?)\);", body, re.S):
        if cell not in ports_of:
            raise ValueError(f"{cell} is not in the kit's SPICE")
        if cell in empty:
            if pins.strip():
                raise ValueError(f"{instance}: {cell} has no devices but is connected")
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        given = dict(re.findall(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)", pins))
        nodes = []
        for pin in ports_of[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif given.get(pin):
                nodes.append(find(_node(given.pop(pin))))
            else:
                given.pop(pin, None)
                nodes.append(f"open_{_node(instance)}_{pin}")
        if given:
            raise ValueError(f"{instance}: pins {sorted(given)} are not ports of {cell}")
        count += 1
        lines.append(f"X{_node(instance).strip('_')} {' '.join(nodes)} {cell}")
    if not count:
        raise ValueError("the netlist holds no kit cell")
    head = [find(_node(bit)) for port in order for bit in _bits(port, widths[port])]
    if len(set(head)) != len(head):
        raise ValueError("two ports of the netlist are one net")
    notes = [f"* {number} {cell} left out, no devices" for cell, number in sorted(left_out.items())]
    return "\n".join([*notes, f".subckt {name} {' '.join(head)} VDD VSS", *lines, f".ends {name}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("--name", required=True)
    parser.add_argument("--ports", help="the subcircuit's ports by name, buses whole, in the RTL's order")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    kit = args.kit_spice.read_text()
    ports = args.ports.split() if args.ports else None
    args.out.write_text(convert(args.verilog.read_text(), kit_ports(kit), args.name, kit_empty(kit), ports))


if __name__ == "__main__":
    main()
