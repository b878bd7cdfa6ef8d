"""Production trim: two readings give the step, the nearest code is picked, and one code either side is checked."""

import csv
import math
from dataclasses import dataclass, field

CODES = range(32)
FIRST = (8, 24)
TARGET = 1.000
# a trimmed die must read within 1% of the target, edges included
WINDOW = (0.990, 1.010)
# a reading outside this window is a tester or wiring fault, not a trim question
VOLTS_RANGE = (0.5, 1.5)


class TrimError(ValueError):
    pass


class NeedCodes(TrimError):
    """The search can't go on without readings at these codes."""

    def __init__(self, codes):
        self.codes = sorted(codes)
        super().__init__("readings needed at code " + ", ".join(map(str, self.codes)))


@dataclass
class Trim:
    code: int
    vout: float
    step: float
    guess: int
    readings: dict = field(default_factory=dict)

    @property
    def accepted(self):
        return WINDOW[0] <= self.vout <= WINDOW[1]

    def verdict(self):
        """One line for the log: the die is trimmed, or why it is rejected."""
        if self.accepted:
            return f"trimmed: code {self.code} reads {self.vout:.6f} V"
        return (f"rejected: the best code {self.code} reads {self.vout:.6f} V, outside "
                f"{WINDOW[0]:.3f} V to {WINDOW[1]:.3f} V")


def nearest_code(low_volts, high_volts, target=TARGET, low=FIRST[0], high=FIRST[1]):
    """The code whose output should be nearest the target, from two readings. Returns (code, ratio per code)."""
    if low_volts <= 0 or high_volts <= low_volts:
        raise TrimError(f"code {high} reads {high_volts:.6f} V, not above code {low} at {low_volts:.6f} V: "
                        "the output must rise with the code")
    step = (high_volts / low_volts) ** (1 / (high - low))
    code = low + math.log(target / low_volts) / math.log(step)
    return min(max(round(code), CODES[0]), CODES[-1]), step


def best_of(readings, codes, target=TARGET):
    """The code among these whose reading is nearest the target; a tie goes to the lower code."""
    return min(codes, key=lambda code: (abs(readings[code] - target), code))


def search(measure, target=TARGET):
    """Trim with measure(code) -> volts. measure may raise NeedCodes, which is passed on whole."""
    readings = {}

    def read(codes):
        missing = []
        for code in codes:
            if code not in readings:
                try:
                    readings[code] = measure(code)
                except NeedCodes as need:
                    missing += need.codes
        if missing:
            raise NeedCodes(missing)

    read(FIRST)
    guess, step = nearest_code(readings[FIRST[0]], readings[FIRST[1]], target)
    around = [code for code in (guess - 1, guess, guess + 1) if code in CODES]
    read(around)
    check_monotonic(readings)
    code = best_of(readings, around, target)
    return Trim(code, readings[code], step, guess, dict(sorted(readings.items())))


def check_monotonic(readings, where=None):
    codes = sorted(readings)
    for lower, upper in zip(codes, codes[1:]):
        if readings[upper] <= readings[lower]:
            place = f" ({where[upper]})" if where else ""
            raise TrimError(f"code {upper} reads {readings[upper]:.6f} V, not above code {lower} at "
                            f"{readings[lower]:.6f} V{place}: the readings are not monotonic")


def read_tester(path):
    """Readings from a tester file, one 'code,volts' per line. Returns ({code: volts}, {code: 'file:line'})."""
    readings, where = {}, {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TrimError(f"can't read the tester file {path}: {error.strerror}") from None
    with handle:
        for number, row in enumerate(csv.reader(handle), 1):
            place = f"{path}:{number}"
            cells = [cell.strip() for cell in row]
            if not cells or not "".join(cells) or cells[0].startswith("#"):
                continue
            if number == 1 and [cell.lower() for cell in cells] == ["code", "volts"]:
                continue
            if len(cells) != 2:
                raise TrimError(f"{place}: expected 'code,volts', found {','.join(row)!r}")
            try:
                code, volts = int(cells[0]), float(cells[1])
            except ValueError:
                raise TrimError(f"{place}: expected 'code,volts', found {','.join(row)!r}") from None
            if code not in CODES:
                raise TrimError(f"{place}: code {code} is outside 0 to 31")
            if not (VOLTS_RANGE[0] <= volts <= VOLTS_RANGE[1]) or math.isnan(volts):
                raise TrimError(f"{place}: {volts} V is outside {VOLTS_RANGE[0]} to {VOLTS_RANGE[1]} V")
            if code in readings:
                raise TrimError(f"{place}: code {code} was already read at {where[code]}")
            readings[code], where[code] = volts, place
    if not readings:
        raise TrimError(f"{path} holds no readings")
    check_monotonic(readings, where)
    return readings, where


def from_tester(path, target=TARGET):
    readings, _ = read_tester(path)

    def measure(code):
        if code not in readings:
            raise NeedCodes([code])
        return readings[code]

    return search(measure, target)
