"""Tank drift over temperature"""
import math

import numpy as np

T_LOW = -40.0
T_HIGH = 125.0
POINTS = 3


class DriftError(ValueError):
    pass


class DriftCurve:
    """Quadratic through the tank's frequency at three temperatures inside -40 to 125 C.

    The bench runs are free runs at one band, tracking code and VCTRL, so the curve is the
    tank's own drift at that operating point. It is never evaluated outside the range.
    """

    def __init__(self, temperatures, hz):
        try:
            temperatures = np.asarray(temperatures, dtype=float)
            hz = np.asarray(hz, dtype=float)
        except (TypeError, ValueError) as error:
            raise DriftError(f"drift points must be numbers: {error}") from error
        if temperatures.shape != (POINTS,) or hz.shape != (POINTS,):
            raise DriftError(f"need {POINTS} temperatures and {POINTS} frequencies, "
                             f"got {temperatures.size} and {hz.size}")
        if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(hz))):
            raise DriftError("a drift point is not finite")
        if np.any(hz <= 0):
            raise DriftError("a drift frequency is not positive")
        if np.any(temperatures < T_LOW - 1e-9) or np.any(temperatures > T_HIGH + 1e-9):
            raise DriftError(f"drift temperatures {temperatures.tolist()} leave {T_LOW:g} to {T_HIGH:g} C")

        # sort, so that either order of the runs gives the same curve
        order = np.argsort(temperatures)
        self.temperatures = temperatures[order]
        self.hz = hz[order]
        if np.any(np.diff(self.temperatures) < 1.0):
            raise DriftError(f"drift temperatures {self.temperatures.tolist()} are not 1 K apart")
        self.coefficients = np.polyfit(self.temperatures, self.hz, 2)

    def at(self, temperature):
        """Frequency at TEMPERATURE, inside the range only."""
        temperature = float(temperature)
        if not T_LOW - 1e-9 <= temperature <= T_HIGH + 1e-9:
            raise DriftError(f"{temperature:g} C is outside {T_LOW:g} to {T_HIGH:g} C")
        return float(np.polyval(self.coefficients, temperature))

    def slopes(self):
        """Mean drift of the cold and hot segments between the three points, in Hz/K."""
        t, f = self.temperatures, self.hz
        return float((f[1] - f[0]) / (t[1] - t[0])), float((f[2] - f[1]) / (t[2] - t[1]))

    def extremes(self, low=T_LOW, high=T_HIGH):
        """Lowest and highest frequency over LOW to HIGH, the vertex included when it lies inside."""
        candidates = [low, high]
        a, b, _ = self.coefficients
        if a != 0:
            vertex = -b / (2 * a)
            if low < vertex < high:
                candidates.append(vertex)
        values = [self.at(t) for t in candidates]
        return min(values), max(values)

    def span(self):
        """Largest change from any calibration temperature to any other inside the range."""
        lowest, highest = self.extremes()
        return highest - lowest

    def worst_segment(self, kelvin):
        """Largest |f(T + KELVIN) - f(T)| over the range, and the T where it starts.

        The difference of a quadratic over a fixed step is linear in T, so an end holds the worst.
        """
        if not 0 < kelvin <= T_HIGH - T_LOW or not math.isfinite(kelvin):
            raise DriftError(f"a segment of {kelvin} K does not fit inside the range")
        starts = (T_LOW, T_HIGH - kelvin)
        changes = [self.at(t + kelvin) - self.at(t) for t in starts]
        index = int(np.argmax(np.abs(changes)))
        return float(changes[index]), float(starts[index])
