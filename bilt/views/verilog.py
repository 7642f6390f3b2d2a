"""Functional Verilog models from a slice's port declaration and its output functions."""

from bilt.slices import port_names


def module(name, ports, function):
    lines = [f"module {name} ({', '.join(port_names(ports))});"]
    for direction in ("input", "output", "inout"):
        names = [port.name for port in ports if port.direction == direction]
        if names:
            lines.append(f"  {direction} {', '.join(names)};")
    outputs = [port.name for port in ports if port.direction == "output"]
    missing = [name for name in outputs if name not in function]
    if missing:
        raise ValueError(f"{name}: no function for {' '.join(missing)}")
    for output in outputs:
        lines.append(f"  assign {output} = {function[output]};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
