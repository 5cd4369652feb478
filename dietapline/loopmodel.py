# ----------------------------------------------------------------------------
# loopmodel.py  Linear loop: gains, transfers, margin and step response
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


def open_loop(frequency, impedance, pump_current, gain, modulus):
    """Open-loop gain of the charge-pump loop at each frequency.

    G(f) = I_cp * Z(f) * K_vco / (j 2 pi f N), with Z the transimpedance
    from pump current to tuning voltage (ohm, complex), K_vco in Hz/V and
    the pump current in A. The PFD's 1/(2 pi) and the oscillator's 2 pi
    cancel, which leaves the integrator's s = j 2 pi f.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or frequency.ndim != 1:
        raise ValueError("frequency and impedance must be 1-D and of one length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    if not (pump_current > 0 and gain > 0 and modulus > 0):
        raise ValueError("pump current, gain and modulus must be positive")
    return pump_current * impedance * gain / (2j * np.pi * frequency * modulus)


def crossover(frequency, loop_gain):
    """Unity-gain frequency (log interpolation) and phase margin in degrees.

    Raises ValueError when |G| does not fall through 1 exactly once inside
    the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(falls) != 1 or len(rises) != 0:
        raise ValueError(f"|G| crosses 1 {len(falls)} times down and {len(rises)} up")
    i = falls[0]
    ratio = np.log(magnitude[i]) / np.log(magnitude[i] / magnitude[i + 1])
    unity = np.exp(np.log(frequency[i]) + ratio * np.log(frequency[i + 1] / frequency[i]))
    phase = np.unwrap(np.angle(loop_gain))
    at_unity = np.interp(np.log(unity), np.log(frequency), phase)
    return unity, 180.0 + np.degrees(at_unity)


def trim_code(gain, currents, target):
    """Trim code whose pump current brings gain x current nearest target.

    currents lists the pump current of codes 0 .. 15."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) == 0 or np.any(currents <= 0):
        raise ValueError("currents must be a non-empty list of positive values")
    if not gain > 0:
        raise ValueError("gain must be positive")
    return int(np.argmin(np.abs(np.log(gain * currents / target))))


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    """Third-order passive filter: R1 in series with C1 and C2 from vctrl to
    ground, then R3 to vtune and C3 from vtune to ground (ohm, F)."""
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def __post_init__(self):
        values = (self.r1, self.c1, self.c2, self.r3, self.c3)
        if not all(np.isfinite(value) and value >= 0 for value in values):
            raise ValueError("filter values must be finite and not negative")
        if not (self.r1 > 0 and self.c1 > 0):
            raise ValueError("R1 and C1 must be positive")

    def polynomials(self):
        """Numerator and denominator of Z(s) = vtune / pump current,
        highest power first."""
        t1, t3 = self.r1 * self.c1, self.r3 * self.c3
        numerator = [t1, 1.0]
        denominator = [self.c2 * t1 * t3,
                       self.c2 * t1 + (self.c1 + self.c2) * t3 + self.c3 * t1,
                       self.c1 + self.c2 + self.c3,
                       0.0]
        return numerator, denominator

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        numerator, denominator = self.polynomials()
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def resistor_gains(self, frequency):
        """Transfer from the noise voltage in series with R1, and with R3,
        to vtune, the pump seen as an open current source."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        branch1 = s * self.c1 / (1 + s * self.r1 * self.c1)
        left = 1 / (branch1 + s * self.c2)
        return {"R1": branch1 * self.impedance(frequency),
                "R3": 1 / (1 + s * self.c3 * (self.r3 + left))}


def fit_filter(frequency, impedance, guess, low=10e3, high=30e6, tolerance=0.10):
    """Filter values whose Z(f) best matches a simulated table from low to
    high (Hz), the band that the loop and the jitter integral use.

    Z(s) fixes only four numbers, so R3 keeps its ratio to R1 from `guess`
    (both are rppd of one corner) and R1, C1, C2 and C3 are fitted. The fit
    runs on the logarithm of each value, with the error relative to |Z| at
    each point. Raises ValueError when the fit leaves more than `tolerance`
    of |Z| anywhere in the band. A simulated table of the loop filter with
    the pump and varactors on it leaves about 6 %, from the idle pump's
    output conductance at the low end and the varactors' series resistance
    at the top."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or frequency.ndim != 1:
        raise ValueError("frequency and impedance must be 1-D and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the table holds NaN or infinite values")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 6:
        raise ValueError("fewer than 6 points of the table lie in the band")
    frequency, impedance = frequency[band], impedance[band]
    ratio = guess.r3 / guess.r1
    start = np.log([guess.r1, guess.c1, guess.c2, guess.c3])

    def values(logs):
        r1, c1, c2, c3 = np.exp(logs)
        return Filter(r1, c1, c2, ratio * r1, c3)

    def error(logs):
        model = values(logs).impedance(frequency)
        relative = (model - impedance) / np.abs(impedance)
        return np.concatenate((relative.real, relative.imag))

    result = least_squares(error, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    fitted = values(result.x)
    worst = np.max(np.abs(fitted.impedance(frequency) - impedance) / np.abs(impedance))
    if worst > tolerance:
        raise ValueError(f"the filter fit leaves {100 * worst:.1f} % of |Z|")
    return fitted


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

class Loop:
    """Charge-pump loop in the phase domain, from measured blocks.

    pump_current in A, gain (oscillator gain) in Hz/V, modulus the mean
    division ratio, loop_filter a Filter. Every transfer below takes
    frequencies in Hz and returns complex gains, with phases in radians at
    the oscillator output."""

    def __init__(self, pump_current, gain, modulus, loop_filter, reference=125e6):
        if not (pump_current > 0 and gain > 0 and modulus > 0 and reference > 0):
            raise ValueError("pump current, gain, modulus and reference must be positive")
        self.pump_current = float(pump_current)
        self.gain = float(gain)
        self.modulus = float(modulus)
        self.reference = float(reference)
        self.filter = loop_filter

    @classmethod
    def from_table(cls, pump_current, gain, modulus, frequency, impedance, guess,
                   reference=125e6, **fit):
        """A loop whose filter is fitted to a simulated Z(f) table (fit takes
        fit_filter's low, high and tolerance)."""
        return cls(pump_current, gain, modulus,
                   fit_filter(frequency, impedance, guess, **fit), reference)

    # ---- python-control systems ------------------------------------------------

    def system(self):
        """Open-loop gain G(s) as a python-control transfer function."""
        import control

        numerator, denominator = self.filter.polynomials()
        scale = self.pump_current * self.gain / self.modulus
        return control.tf(np.multiply(numerator, scale), np.polymul(denominator, [1.0, 0.0]))

    def closed_loop(self):
        """G / (1 + G): feedback phase over reference phase."""
        import control

        return control.feedback(self.system(), 1)

    # ---- frequency responses ------------------------------------------------------

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (self.pump_current * self.gain * self.filter.impedance(frequency)
                / (s * self.modulus))

    def reference_transfer(self, frequency):
        """Reference phase to output phase: N G / (1 + G)."""
        loop_gain = self.open_loop(frequency)
        return self.modulus * loop_gain / (1 + loop_gain)

    def oscillator_transfer(self, frequency):
        """Free-running oscillator phase to output phase: 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(frequency))

    def pump_transfer(self, frequency):
        """Pump output current (A) to output phase."""
        return 2 * np.pi / self.pump_current * self.reference_transfer(frequency)

    def tune_transfer(self, frequency):
        """Voltage added at vtune (V) to output phase."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 2 * np.pi * self.gain / s * self.oscillator_transfer(frequency)

    def resistor_psd(self, frequency, temperature):
        """Output phase PSD (rad^2/Hz, one-sided) from the thermal noise of
        R1 and of R3, at temperature in C."""
        kelvin = temperature + 273.15
        tune = np.abs(self.tune_transfer(frequency)) ** 2
        gains = self.filter.resistor_gains(frequency)
        return {name: 4 * BOLTZMANN * kelvin * resistance * np.abs(gains[name]) ** 2 * tune
                for name, resistance in (("R1", self.filter.r1), ("R3", self.filter.r3))}

    def margin(self, low=1e3, high=1e9, points=4001):
        """Crossover frequency (Hz) and phase margin (deg)."""
        frequency = np.logspace(np.log10(low), np.log10(high), points)
        return crossover(frequency, self.open_loop(frequency))

    # ---- time response --------------------------------------------------------------

    def step_response(self, time):
        """Feedback phase over the size of a reference phase step taken at
        time 0, at each of `time` (s, increasing from 0). It rises from 0 to
        1, and the phase error is one minus it. The output phase is N times
        it."""
        import control

        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or len(time) < 2 or time[0] != 0 or np.any(np.diff(time) <= 0):
            raise ValueError("time must start at 0 and increase")
        # Seconds scaled to microseconds keep the polynomial coefficients
        # within a few decades of one.
        system = self.system()
        numerator, denominator = system.num[0][0], system.den[0][0]
        scale = 1e-6
        order_n, order_d = len(numerator) - 1, len(denominator) - 1
        numerator = np.array([c / scale ** (order_n - k) for k, c in enumerate(numerator)])
        denominator = np.array([c / scale ** (order_d - k) for k, c in enumerate(denominator)])
        scaled = control.feedback(control.tf(numerator, denominator), 1)
        response = control.step_response(scaled, T=time / scale)
        return np.asarray(response.outputs).reshape(-1)
