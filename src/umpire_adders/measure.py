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

    def crossings(self, level, rising, start, end, smooth=False):
        """Times at which the wave passes a level in one direction within a window.

        Between two points the crossing is taken on the straight line, or with smooth on the cubic
        through those two points and one more on either side, which follows a transistor's smooth
        output far closer than the line where the time step is a tenth of its slew or more.
        """
        found = []
        first = max(bisect_left(self.times, start), 1)
        last = min(bisect_right(self.times, end), len(self.times) - 1)
        for i in range(first, last + 1):
            a, b = self.values[i - 1] - level, self.values[i] - level
            if (a < 0 <= b) if rising else (a > 0 >= b):
                t0, t1 = self.times[i - 1], self.times[i]
                time = self._cubic_root(i, level) if smooth else t0 + (t1 - t0) * a / (a - b)
                if start <= time <= end:
                    found.append(time)
        return found

    def _cubic_root(self, i, level):
        """The level's time between points i - 1 and i on the cubic through points i - 2 to i + 1."""
        if len(self.times) < 4:
            raise MeasureError(f"{self.name}: {len(self.times)} points are too few for a smooth crossing")
        low = min(max(i - 2, 0), len(self.times) - 4)
        nodes = list(zip(self.times[low:low + 4], self.values[low:low + 4]))
        if any(b[0] <= a[0] for a, b in zip(nodes, nodes[1:])):
            raise MeasureError(f"{self.name}: two points near {self.times[i]:.4g} s share one time")

        def height(time):
            total = 0.0
            for k, (tk, vk) in enumerate(nodes):
                weight = vk
                for m, (tm, _) in enumerate(nodes):
                    if m != k:
                        weight *= (time - tm) / (tk - tm)
                total += weight
            return total - level

        # the cubic passes through both ends, whose heights bracket the level
        t0, t1 = self.times[i - 1], self.times[i]
        h0 = self.values[i - 1] - level
        if self.values[i] == level:
            return t1
        for _ in range(48):
            middle = (t0 + t1) / 2
            hm = height(middle)
            if (hm < 0) == (h0 < 0):
                t0, h0 = middle, hm
            else:
                t1 = middle
        return (t0 + t1) / 2

    def integral(self, start, end):
        """The trapezoidal integral over a window."""
        inner = range(bisect_right(self.times, start), bisect_left(self.times, end))
        points = [(start, self.at(start))] + [(self.times[i], self.values[i]) for i in inner] + [(end, self.at(end))]
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


@dataclass(frozen=True)
class Edge:
    time: float
    slew: float


def edge(wave, vdd, rising, start, end, where, smooth=False):
    """The 50% time and the 20% to 80% slew of the last transition in a window.

    The wave must settle within the rail band by the window's end, so an output that is
    still moving or stops short of its rail is an error, never a figure. smooth takes each
    crossing on a cubic (see Wave.crossings), as the characteriser does.
    """
    times = {}
    for share in (SLEW_LOW, DELAY_LEVEL, SLEW_HIGH):
        found = wave.crossings(share * vdd, rising, start, end, smooth)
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


def switching_energy(supply_current, vdd, start, switch, end, load_charged, static_before, static_after):
    """Energy drawn from the supply over a window, less the static current and the load's CV².

    The static current is the operating point's current of the input state before the edge until
    the input's 50% time, and that of the state after it from then on. A current read off the wave
    at the window's ends would carry whatever the integration left there: a trapezoidal run with a
    coarse step rings by tenths of a microampere, which a window of nanoseconds turns into
    femtojoules.
    """
    drawn = vdd * supply_current.integral(start, end)
    static = vdd * (static_before * (switch - start) + static_after * (end - switch))
    return drawn - static - load_charged * vdd * vdd


def charge(current, start, end):
    return current.integral(start, end)
