import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/vtc.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self, models):
        """Model lines of a deck at this corner, as the sign-off writes them."""
        models = Path(models)
        return "\n".join([
            f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
            f".lib {models / 'cornerRES.lib'} res_{self.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{self.cap}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        raise CornerError(f"cannot read the corners: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is no TOML file: {error}") from error

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} lists no [[corner]]")
    corners = []
    for entry in entries:
        corners.append(_corner(entry, path))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path} lists a corner twice: {names}")
    return tuple(corners)


def corner_by_name(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r} among {', '.join(c.name for c in corners)}")


def _corner(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{path}: a corner has no name")
    process = entry.get("process")
    if process not in PROCESSES:
        raise CornerError(f"{path}: corner {name} has process {process!r}, not one of {PROCESSES}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{path}: corner {name} has {key} = {value!r}, not a number")
        values[key] = float(value)
    passives = {}
    for key in ("res", "cap"):
        value = entry.get(key, "typ")
        if value not in PASSIVE_CORNERS:
            raise CornerError(f"{path}: corner {name} has {key} = {value!r}, not one of {PASSIVE_CORNERS}")
        passives[key] = value
    return Corner(name, process, values["vdd"], values["temp"], passives["res"], passives["cap"])
