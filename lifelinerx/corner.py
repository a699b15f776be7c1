# ------------------------------------------------------------------------------------------
# corner.py   process, supply and temperature corners
# ------------------------------------------------------------------------------------------
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lifelinerx.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float

    def model_path(self):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        return f"{pdk}/asap7/models/ngspice/{MODEL_FILE[self.process]}"

    def header(self, wire_scale=None):
        lines = [
            f"* corner {self.name}",
            f".include {self.model_path()}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
            f".param res_scale={self.res_scale:g}",
            f".param cap_scale={self.cap_scale:g}"]
        if wire_scale is not None:
            lines.append(f".param wire_scale={wire_scale:g}")
        return "\n".join(lines + [""])


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table["corner"]:
        params = entry.get("params", {})
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), float(params["res_scale"]),
                                      float(params["cap_scale"]))
    return found


def get(name):
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def wire_scale():
    """The factor on every estimated wire load: 1, or what signoff sets with --at wire_scale=N."""
    text = os.environ.get("SIGNOFF_WIRE_SCALE", "1")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_WIRE_SCALE is not a number: {text!r}") from None
    if not value > 0:
        raise ValueError(f"SIGNOFF_WIRE_SCALE must be positive, got {text!r}")
    return value


def wire_param():
    """The deck line that sets the wire-load factor of every block's wire capacitors."""
    return f".param wire_scale={wire_scale():g}"


def from_environment():
    """The corner that signoff runs a command bench at, or the typical one by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    base = get(name)
    vdd = float(os.environ.get("SIGNOFF_VDD", base.vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP", base.temp))
    res_scale = float(os.environ.get("SIGNOFF_RES_SCALE", base.res_scale))
    cap_scale = float(os.environ.get("SIGNOFF_CAP_SCALE", base.cap_scale))
    return Corner(name, base.process, vdd, temp, res_scale, cap_scale)
