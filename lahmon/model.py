"""Ideal continuous-time loop of the modulator, integrated exactly between clock half-periods."""

from dataclasses import dataclass

import numpy as np

CLOCK = 2e6  # Hz


@dataclass(frozen=True)
class Coefficients:
    a1: float = 0.12
    c1: float = 0.4
    a2: float = 0.096

    @classmethod
    def from_rc(cls, rin1, ci1, rin2, rdac2, ci2, clock=CLOCK):
        return cls(a1=1 / (clock * rin1 * ci1), c1=1 / (clock * rin2 * ci2), a2=1 / (clock * 2 * rdac2 * ci2))


NOMINAL = Coefficients()


def sine(amplitude, frequency, phase=0.0):
    """Input u(t) = amplitude sin(2 pi f t + phase), in FS, with its first and second antiderivatives."""
    omega = 2 * np.pi * frequency

    def value(time):
        return amplitude * np.sin(omega * time + phase)

    def first(time):
        return -amplitude * np.cos(omega * time + phase) / omega

    def second(time):
        return -amplitude * np.sin(omega * time + phase) / omega ** 2

    return value, first, second


def simulate(clocks, input_, coefficients=NOMINAL, clock=CLOCK, bits=None, state=(0.0, 0.0)):
    """Run the loop for a number of clocks and return (bits, x1, x2), the states taken at each rising edge.

    Both integrators are written non-inverting, in FS (1 V differential). The comparator takes the sign
    of x2 at the rising edge, and both DAC pulses fill [T/2, T] at twice the mean weight. Given bits
    (0 or 1, one a clock), the loop is driven by them in place of the comparator.
    """
    _, first, second = input_
    a1, c1, a2 = coefficients.a1, coefficients.c1, coefficients.a2
    period = 1.0 / clock
    half = period / 2
    if bits is not None:
        bits = np.asarray(bits)
        if len(bits) < clocks or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("forced bits must be 0 or 1, one for each clock")

    # INPUT INTEGRALS OVER EACH HALF PERIOD
    starts = np.arange(2 * clocks) * half
    ends = starts + half
    area = first(ends) - first(starts)
    moment = second(ends) - second(starts) - first(starts) * half

    x1, x2 = state
    decided = np.zeros(clocks, dtype=int)
    states = np.zeros((clocks, 2))
    for n in range(clocks):
        states[n] = x1, x2
        bit = int(x2 > 0) if bits is None else int(bits[n])
        decided[n] = bit
        feedback = 2.0 * bit - 1.0

        # first half, DACs in rz
        k = 2 * n
        x2 += clock * c1 * (x1 * half + clock * a1 * moment[k])
        x1 += clock * a1 * area[k]

        # second half, both pulses at twice their mean weight
        k += 1
        pulse = 2.0 * feedback
        x2 += clock * c1 * (x1 * half + clock * a1 * (moment[k] - pulse * half ** 2 / 2)) - clock * a2 * pulse * half
        x1 += clock * a1 * (area[k] - pulse * half)
    return decided, states[:, 0], states[:, 1]


def sndr(coefficients=NOMINAL, clocks=8192, signal_bin=5, amplitude=0.5, settle=64, clock=CLOCK):
    """SNDR of the ideal loop on the long_sine record: same settling, window and bins."""
    from lahmon import spectrum

    frequency = signal_bin * clock / clocks
    bits, _, _ = simulate(settle + clocks, sine(amplitude, frequency), coefficients, clock)
    figures, _ = spectrum.analyse(2.0 * bits[settle:] - 1.0, signal_bin, clock)
    return figures


def main(argv=None):
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if argv and len(argv) != 5:
        sys.exit("model: give no arguments, or rin1 ci1 rin2 rdac2 ci2 in ohm and farad")
    try:
        coefficients = Coefficients.from_rc(*map(float, argv)) if argv else NOMINAL
    except (ValueError, ZeroDivisionError) as error:
        sys.exit(f"model: {error}")
    print(f"a1 = {coefficients.a1:.5g}")
    print(f"c1 = {coefficients.c1:.5g}")
    print(f"a2 = {coefficients.a2:.5g}")
    for name, value in sndr(coefficients).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
