"""Slice types of the library. Each module declares its ports once, in CDL order, and draws
its circuit and its layout from one parameter set."""

from dataclasses import dataclass

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground", "analog")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str = "inout"
    use: str = "signal"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise ValueError(f"port {self.name}: direction {self.direction!r} is none of {DIRECTIONS}")
        if self.use not in USES:
            raise ValueError(f"port {self.name}: use {self.use!r} is none of {USES}")


def port_names(ports):
    return [port.name for port in ports]
