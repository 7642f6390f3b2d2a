"""CDL subcircuits from a slice's port declaration and its circuit generator."""

from bilt.slices import port_names

PININFO = {"input": "I", "output": "O", "inout": "B"}


def subckt(name, ports, body):
    pininfo = " ".join(f"{port.name}:{PININFO[port.direction]}" for port in ports)
    lines = [f".SUBCKT {name} {' '.join(port_names(ports))}", f"*.PININFO {pininfo}"]
    lines += list(body)
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
