from bisect import bisect_left, bisect_right
from dataclasses import dataclass

DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAIL_BAND = 0.1


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Wave:
    name: str
    times: tuple
    values: tuple

    @classmethod
    def of(cls, name, points):
        times = tuple(t for t, _ in points)
        if any(b < a for a, b in zip(times, times[1:])):
            raise MeasureError(f"{name}: time runs backwards")
        return cls(name, times, tuple(v for _, v in points))

    def at(self, time):
        """The value at a time, linear between points."""
        # window ends are computed in ns and may miss the run's last point by rounding
        slack = 1e-9 * (self.times[-1] - self.times[0])
        if not self.times[0] - slack <= time <= self.times[-1] + slack:
            raise MeasureError(f"{self.name}: {time:.4g} s lies outside the run")
        time = min(max(time, self.times[0]), self.times[-1])
        i = bisect_left(self.times, time)
        if self.times[i] == time:
            return self.values[i]
        t0, t1 = self.times[i - 1], self.times[i]
        v0, v1 = self.values[i - 1], self.values[i]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def crossings(self, level, rising, start, end):
        """Times at which the wave passes a level in one direction within a window."""
        found = []
        first = max(bisect_left(self.times, start), 1)
        last = min(bisect_right(self.times, end), len(self.times) - 1)
        for i in range(first, last + 1):
            a, b = self.values[i - 1] - level, self.values[i] - level
            if (a < 0 <= b) if rising else (a > 0 >= b):
                t0, t1 = self.times[i - 1], self.times[i]
                time = t0 + (t1 - t0) * a / (a - b)
                if start <= time <= end:
                    found.append(time)
        return found

    def integral(self, start, end):
        """The trapezoidal integral over a window."""
        inner = range(bisect_right(self.times, start), bisect_left(self.times, end))
        points = [(start, self.at(start))] + [(self.times[i], self.values[i]) for i in inner] + [(end, self.at(end))]
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


@dataclass(frozen=True)
class Edge:
    time: float
    slew: float


def edge(wave, vdd, rising, start, end, where):
    """The 50% time and the 20% to 80% slew of the last transition in a window.

    The wave must settle within the rail band by the window's end, so an output that is
    still moving or stops short of its rail is an error, never a figure.
    """
    times = {}
    for share in (SLEW_LOW, DELAY_LEVEL, SLEW_HIGH):
        found = wave.crossings(share * vdd, rising, start, end)
        if not found:
            sense = "rise" if rising else "fall"
            raise MeasureError(f"{where}: {wave.name} does not {sense} through {share * 100:.0f}% of the supply")
        times[share] = found[-1]
    final = wave.at(end)
    settled = final >= (1 - RAIL_BAND) * vdd if rising else final <= RAIL_BAND * vdd
    if not settled:
        raise MeasureError(f"{where}: {wave.name} ends at {final:.3f} V, outside the 10% band of its rail")
    low, high = times[SLEW_LOW], times[SLEW_HIGH]
    return Edge(times[DELAY_LEVEL], high - low if rising else low - high)


def switching_energy(supply_current, vdd, start, switch, end, load_charged):
    """Energy drawn from the supply over a window, less the static current and the load's CV².

    The static current is the one at the window's start until the input's 50% time and the
    one at its end after it, so that a rise and a fall together cancel the error of the step.
    """
    before = supply_current.at(start)
    after = supply_current.at(end)
    drawn = vdd * supply_current.integral(start, end)
    static = vdd * (before * (switch - start) + after * (end - switch))
    return drawn - static - load_charged * vdd * vdd


def charge(current, start, end):
    return current.integral(start, end)
