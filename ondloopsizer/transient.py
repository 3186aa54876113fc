import dataclasses
import re
from pathlib import Path

SETTING = Path("benches/transient.spice")
METHODS = ("gear", "trap")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPTION = re.compile(r"^\.options?\s+(.*)$", re.I)
TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


class SettingError(ValueError):
    pass


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise SettingError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclasses.dataclass(frozen=True)
class Setting:
    method: str
    reltol: float
    step: float                # s, the print step and the largest time step
    stop: float                # s
    start: float               # s, the first saved instant

    def __post_init__(self):
        if self.method not in METHODS:
            raise SettingError(f"the method {self.method!r} is not one of {', '.join(METHODS)}")
        if not 0 < self.reltol < 1:
            raise SettingError(f"reltol {self.reltol:g} lies outside 0 to 1")
        if not 0 < self.step < self.stop or not 0 <= self.start < self.stop:
            raise SettingError(f"the step {self.step:g} s, the start {self.start:g} s and the stop {self.stop:g} s "
                               "do not make a transient")

    @property
    def window(self):
        return self.stop - self.start

    @property
    def cost(self):
        """Steps of the run; every step sits at the largest step in these oscillators."""
        return self.stop / self.step

    def option_line(self):
        return f".option method={self.method} reltol={self.reltol:g}"

    def tran_line(self):
        return (f".tran {self.step * 1e12:g}p {self.stop * 1e9:g}n {self.start * 1e9:g}n "
                f"{self.step * 1e12:g}p")

    def lines(self):
        return [self.option_line(), self.tran_line()]

    def label(self):
        return f"{self.method}, {self.step * 1e12:g} ps, reltol {self.reltol:g}, {self.stop * 1e9:g} ns"

    def key(self):
        return f"{self.method}_{self.step * 1e12:g}ps_{self.reltol:g}_{self.stop * 1e9:g}ns"

    def lengthened(self, stop):
        """The same setting run to another stop, saving the same window at its end."""
        return dataclasses.replace(self, stop=stop, start=stop - self.window)


def parse(text, source="the setting"):
    """The setting of an include that holds one .option line with method and reltol and one .tran line."""
    options, transients = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if match := OPTION.match(stripped):
            for pair in match.group(1).split():
                key, equals, value = pair.partition("=")
                if not equals or not value:
                    raise SettingError(f"{source} line {number}: {pair!r} is not key=value")
                key = key.lower()
                if key in options:
                    raise SettingError(f"{source} sets {key} twice")
                options[key] = value.lower()
        elif match := TRAN.match(stripped):
            transients.append([spice_number(word) for word in match.groups()])
        else:
            raise SettingError(f"{source} line {number} is neither .option nor .tran: {stripped}")
    unknown = sorted(set(options) - {"method", "reltol"})
    if unknown:
        raise SettingError(f"{source} sets {', '.join(unknown)}, which the studies would not carry")
    missing = [key for key in ("method", "reltol") if key not in options]
    if missing:
        raise SettingError(f"{source} sets no {' or '.join(missing)}")
    if len(transients) != 1:
        raise SettingError(f"{source} holds {len(transients)} .tran lines, one is needed")
    step, stop, start, maximum = transients[0]
    if step != maximum:
        raise SettingError(f"{source}: the print step {step:g} s and the largest step {maximum:g} s differ")
    return Setting(options["method"], spice_number(options["reltol"]), step, stop, start)


def read(path=SETTING):
    path = Path(path)
    if not path.is_file():
        raise SettingError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SettingError(f"{path} cannot be read: {error}") from None
    return parse(text, str(path))
