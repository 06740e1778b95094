"""The specification's corners, read from the locked limits, and the model header of each."""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "xo32k.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
GMIN = 1e-18   # ngspice's default of 1e-12 S across every junction sets the slow levels


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    params: dict = field(default_factory=dict)

    @property
    def vdd18(self):
        return self.params["vdd18"]


def load(path=LIMITS):
    """Return the corners of a limits file by name; a missing or malformed file fails."""
    text = Path(path).read_text()
    data = tomllib.loads(text)
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"), dict(entry.get("params", {})))
        except KeyError as missing:
            raise ValueError(f"{path}: a corner has no {missing}") from None
        if corner.res not in RESCAP or corner.cap not in RESCAP:
            raise ValueError(f"{path}: corner {corner.name} has unknown res or cap")
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise ValueError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        corners[corner.name] = corner
    if not corners:
        raise ValueError(f"{path}: no [[corner]] tables")
    return corners


CORNERS = load()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise RuntimeError("PDK_ROOT does not hold sky130A")
    return Path(root)


def header(corner, gmin=GMIN, **params):
    """SPICE lines that load the kit's models at a corner, as the sign-off runs do, with gmin and one thread."""
    if isinstance(corner, str):
        corner = CORNERS[corner]
    base = pdk_root() / "sky130A" / "libs.tech" / "combined"
    resistance, capacitance = corner.res, corner.cap
    lines = [
        f"* models at {corner.name}: {corner.process}, {corner.temp:g} C, res {corner.res}, cap {corner.cap}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{corner.process}.spice",
        f".include {base}/continuous/parameters_res_{resistance}.spice",
        f".include {base}/continuous/parameters_cap_{capacitance}.spice",
    ]
    for name in ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {base}/continuous/{name}.spice")
    lines.append(f".include {base}/corners/{corner.process}.spice")
    lines.append(f".include {base}/corners/{corner.process}/specialized_cells.spice")
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    lines.append(f".include {base}/rescap/{rescap}.spice")
    lines.append(f".include {base}/rescap/{rescap}__lin.spice")
    values = {"vdd": corner.vdd, **corner.params, **params}
    lines.append(f".temp {corner.temp:g}")
    lines.append(".param " + " ".join(f"{key}={value:.6g}" for key, value in values.items()))
    lines.append(f".option gmin={gmin:g} num_threads=1")
    return "\n".join(lines) + "\n"
