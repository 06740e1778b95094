"""SPICE writer for netlist descriptions of Dromo cells."""

import math
import re
from dataclasses import dataclass, field

from .tech import DEVICES, GRID, KIT, LENGTH_MIN, WIDTH_MIN

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
MOS = {"nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"}
CAPACITORS = {"cap_mim_m3_1"}
DIFFUSION = {"ad", "as", "pd", "ps"}   # um2 and um, which the kit's scale option turns into m2 and m
ORDER = ("w", "l", "ad", "as", "pd", "ps")


@dataclass
class Instance:
    """One kit device: its name, kit device, pins in the model's order and sizes in um."""

    name: str
    device: str
    pins: tuple
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)
    wells: tuple = ()   # ports that reach only a well or a tap ring, with no device pin

    def add(self, name, device, pins, **params):
        self.instances.append(Instance(name, device, tuple(pins), params))

    def merge(self, other, prefix, nets):
        """Copy every device of other in flat with prefixed names.

        nets maps each of other's ports to a net here, and its inner nets get the prefix.
        """
        missing = [port for port in other.ports if port not in nets]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} of {other.name} are not connected")
        unknown = sorted(set(nets) - set(other.ports))
        if unknown:
            raise ValueError(f"{self.name}: {unknown} are not ports of {other.name}")
        for instance in other.instances:
            pins = tuple(nets.get(pin, f"{prefix}{pin}") for pin in instance.pins)
            self.add(f"{prefix}{instance.name}", instance.device, pins, **instance.params)


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def check_instance(instance, grid=None):
    """Refuse a device outside the kit's list, a malformed pin list or a size out of range.

    With a grid, w and l must also lie on it, as every drawn device's do.
    """
    where = f"instance {instance.name!r}"
    if not isinstance(instance.name, str) or not NAME.match(instance.name):
        raise ValueError(f"{where}: not a SPICE instance name")
    if instance.device not in DEVICES:
        raise ValueError(f"{where}: device {instance.device!r} is not one of {sorted(DEVICES)}")
    if "m" in {key.lower() for key in instance.params}:
        raise ValueError(f"{where}: m= is not allowed, repeat the instance instead")
    expected = 4 if instance.device in MOS else 2
    if len(instance.pins) != expected or not all(isinstance(pin, str) and NAME.match(pin) for pin in instance.pins):
        raise ValueError(f"{where}: {instance.device} takes {expected} net names, got {instance.pins!r}")
    keys = set(instance.params)
    optional = DIFFUSION if instance.device in MOS else set()
    if not {"w", "l"} <= keys or not keys <= {"w", "l"} | optional:
        extra = f" and optionally {', '.join(sorted(optional))}" if optional else ""
        raise ValueError(f"{where}: give w and l{extra}, got {sorted(instance.params)}")
    width = number(instance.params["w"], f"{where} w")
    length = number(instance.params["l"], f"{where} l")
    if grid:
        for key, value in (("w", width), ("l", length)):
            if abs(round(value / grid) * grid - value) > 1e-9:
                raise ValueError(f"{where}: {key} = {value} um is off the {grid} um grid")
    for key in sorted(keys & DIFFUSION):
        if number(instance.params[key], f"{where} {key}") < 0:
            raise ValueError(f"{where}: {key} must not be negative")
    if instance.device in MOS:
        if width < WIDTH_MIN - 1e-9:
            raise ValueError(f"{where}: w = {width} um is below {WIDTH_MIN} um")
        if length < LENGTH_MIN - 1e-9:
            raise ValueError(f"{where}: l = {length} um is below {LENGTH_MIN} um")
    elif min(width, length) < 1.0 - 1e-9:
        raise ValueError(f"{where}: a MIM side of {min(width, length)} um is below 1 um")


def format_value(value):
    return f"{value:.6g}"


def write(subckt, kit=KIT, grid=None):
    """Return the SPICE text of one subcircuit, with kit device names; grid as in check_instance."""
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: Dromo draws for {KIT} only")
    if not NAME.match(subckt.name):
        raise ValueError(f"{subckt.name!r} is not a subcircuit name")
    if len(set(subckt.ports)) != len(subckt.ports):
        raise ValueError(f"{subckt.name}: a port is listed twice")
    if not set(subckt.wells) <= set(subckt.ports):
        raise ValueError(f"{subckt.name}: well ports {subckt.wells} are not all ports")
    names = [instance.name for instance in subckt.instances]
    if len(set(names)) != len(names):
        raise ValueError(f"{subckt.name}: an instance name is used twice")
    if not subckt.instances:
        raise ValueError(f"{subckt.name}: no instances")
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    used = set()
    for instance in subckt.instances:
        check_instance(instance, grid)
        used.update(instance.pins)
        sizes = " ".join(f"{key}={format_value(instance.params[key])}" for key in ORDER if key in instance.params)
        lines.append(f"X{instance.name} {' '.join(instance.pins)} {DEVICES[instance.device]} {sizes}")
    unused = [port for port in subckt.ports if port not in used and port not in subckt.wells]
    if unused:
        raise ValueError(f"{subckt.name}: ports {unused} connect to nothing")
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"
