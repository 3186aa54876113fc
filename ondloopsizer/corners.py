from dataclasses import dataclass
from pathlib import Path

from . import tomlfile

LIMITS = Path("signoff/vco.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")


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
    hbt: str = "typ"

    def models(self, mismatch=False):
        """The .lib lines of the kit's models at this corner, as the sign-off decks load them."""
        suffix = "_mismatch" if mismatch else ""
        return [f".lib cornerMOSlv.lib mos_{self.process}{suffix}",
                f".lib cornerMOShv.lib mos_{self.process}{suffix}",
                f".lib cornerRES.lib res_{self.res}{suffix}",
                f".lib cornerCAP.lib cap_{self.cap}{suffix}",
                f".lib cornerHBT.lib hbt_{self.hbt}{suffix}"]

    def header(self, sample=None):
        """The corner's models, temperature and supply; a mismatch sample draws with its number as the seed,
        as the sign-off's samples do."""
        if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
            raise CornerError(f"a mismatch sample is a whole number from 1, not {sample!r}")
        seed = [] if sample is None else [f".option seed={sample}"]
        return "\n".join(self.models(sample is not None) + seed + [f".temp {self.temp:g}",
                                                                  f".param vdd={self.vdd:g}"]) + "\n"


def read(path=LIMITS):
    """The corners of the specification's limits file, by name."""
    table = tomlfile.read(path, CornerError)
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError) as problem:
            raise CornerError(f"{path}: a corner lacks or garbles {problem}") from None
        if corner.process not in PROCESSES or {corner.res, corner.cap, corner.hbt} - set(PASSIVES):
            raise CornerError(f"{path}: corner {corner.name} names an unknown process or passive corner")
        found[corner.name] = corner
    missing = {"tt", "slow_hot", "fast_cold"} - set(found)
    if missing:
        raise CornerError(f"{path} lacks the corners {', '.join(sorted(missing))}")
    return found


def limits(path=LIMITS):
    """The bounds of the specification's rows, by row name: {name: (min or None, max or None)}."""
    table = tomlfile.read(path, CornerError)
    found = {}
    for row in table.get("spec", []):
        if "name" not in row:
            raise CornerError(f"{path}: a row has no name")
        found[row["name"]] = (row.get("min"), row.get("max"))
    return found
