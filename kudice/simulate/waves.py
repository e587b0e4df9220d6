from pathlib import Path

from .pool import SimulationError


class WaveformError(ValueError):
    pass


def rounded(value):
    return round(value, 6)


class Waveform:
    """A PWL source built from straight ramps, each given by its 50 % crossing time and full swing time."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def ramp(self, middle, level, ramp):
        if level == self.level:
            return
        start, end = rounded(middle - ramp / 2), rounded(middle + ramp / 2)
        if start <= self.points[-1][0]:
            raise WaveformError(f"a ramp at {middle:g} ns starts before the one before it ends")
        self.points += [(start, self.level), (end, level)]

    def pulse(self, start, width, level, ramp):
        """A pulse to level and back whose 50 % crossings are width ns apart; one narrower than its ramp is a
        triangle that stops short of level."""
        if width > ramp:
            base = self.level
            self.ramp(start, level, ramp)
            self.ramp(start + width, base, ramp)
            return
        base = self.level
        begin, apex, end = rounded(start - ramp / 2), rounded(start + width / 2), rounded(start + width + ramp / 2)
        if begin <= self.points[-1][0]:
            raise WaveformError(f"a pulse at {start:g} ns starts before the ramp before it ends")
        peak = base + (level - base) * (0.5 + width / (2 * ramp))
        self.points += [(begin, base), (apex, peak), (end, base)]

    def pwl(self):
        return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in self.points) + ")"


def level_at(times, values, time):
    for k in range(1, len(times)):
        if times[k] >= time:
            share = (time - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 0.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise SimulationError(f"the transient ends at {times[-1] * 1e9:g} ns, before {time * 1e9:g} ns")


def read_waves(path, columns):
    """Columns of a wrdata file written with wr_singlescale: the time, then one column per vector."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").split("\n")
    except OSError as error:
        raise SimulationError(f"{path}: cannot read the waveforms: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if not rows:
                continue
            raise SimulationError(f"{path}:{number}: cannot read {line.strip()[:40]!r}") from None
        if len(row) != columns + 1:
            raise SimulationError(f"{path}:{number}: {len(row)} columns, not {columns + 1}")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"{path}: no waveform")
    return [list(column) for column in zip(*rows)]
