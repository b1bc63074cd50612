"""THD bench"""

import dataclasses
import math
import sys
from pathlib import Path

from . import halves, loop, section

# Tone and record: a tone at fc/15 after five time constants, one whole period kept at T/500 or finer. At tt and
# 27 C the THD at T/500 lies within 0.001 percentage points of that at T/1000 on both kits and at T/2000 on SG13G2.
TONE_DIVISOR = 15
SETTLE_TIME_CONSTANTS = 5
STEPS_PER_PERIOD = 500
HARMONICS = 10
LIMIT_PCT = 1.0

# Resampling of a kept record: points a period on a uniform grid, and the share of a period by which a record may
# fall short of a whole number of periods, since the simulator's last point lands on the stop time only to rounding
RESAMPLED_PER_PERIOD = 4096
PERIOD_SLACK = 1e-6

# Differential amplitudes in Vpp, run a batch at a time until THD reaches 1 %
AMPLITUDES_VPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2)
BATCH = 2

# AC sweep of the section: 10 mHz to 100 Hz at 40 points a decade
SWEEP = (1e-2, 1e2, 40)


class ThdError(loop.LoopError):
    """A thd bench run that can't give its figures: a wrong operating point, a garbled record or no 1 % crossing."""


@dataclasses.dataclass
class Tone:
    """What one amplitude's record gives: the harmonics of the differential output and its common mode."""
    amplitude_vpp: float
    harmonics: list
    input_peak: float
    common_swing_mv: float
    common_shift_mv: float

    @property
    def thd_pct(self):
        """Root sum of harmonics 2 to 10 over the fundamental, in %."""
        return 100 * math.sqrt(sum(value * value for value in self.harmonics[1:])) / self.harmonics[0]

    @property
    def gain(self):
        """Fundamental of the differential output over that of the input."""
        return self.harmonics[0] / self.input_peak


# Circuit ------------------------------------------------------------------------------------------------------------

def elements(cells, kit, code, reference_na, frequency=None, capacitance_pf=loop.CAPACITANCE_PF):
    """The flat first-order section of two cores, driven differentially about VCM by a unit tone scaled in Eid.

    The second core's inputs hang on the shared outputs through 0 V sources, which read their gate currents. Without
    frequency the tone is a unit AC source for the corner.
    """
    tone = "dc 0 ac 1" if frequency is None else f"dc 0 sin(0 1 {frequency:.9g})"
    found = loop.supplies(kit, code, reference_na, cores=2)
    found += [halves.Element("tone", "v", ("tone", halves.GROUND), value=tone),
              halves.Element("id", "e", ("inp", "inn", "tone", halves.GROUND), value="1"),
              halves.Element("inn", "e", ("inn", "vcm", "inp", "vcm"), value="-1"),
              halves.Element("gatep", "v", ("xn", "gatep"), value="dc 0"),
              halves.Element("gaten", "v", ("xp", "gaten"), value="dc 0")]

    # Close the second core round the shared outputs, its inputs crossed
    found += loop.core(cells, kit, "x1.", ["iref1", *loop.BITS, "inp", "inn", "vcm", "xp", "xn", "vdd", halves.GROUND])
    found += loop.core(cells, kit, "x2.", ["iref2", *loop.BITS, "gatep", "gaten", "vcm", "xp", "xn", "vdd", halves.GROUND])
    return found + [halves.Element("load", "c", ("xp", "xn"), value=f"{capacitance_pf:g}p")]


def corner_deck(header, circuit, guesses):
    """The deck of the operating point, the gate currents and the AC response of the section."""
    start, stop, points = SWEEP
    lines = loop.opening("thd bench: operating point and corner", header, circuit, guesses)
    lines += [".control", "set wr_singlescale", "set numdgt=12", "op", "let offset = v(xp) - v(xn)",
              "print v(xp) v(xn) offset v(x1_xgm_xr) v(x2_xgm_xr) i(vgatep) i(vgaten) > op.txt",
              f"ac dec {points} {start:g} {stop:g}", "let response = mag(v(xp) - v(xn))", "wrdata ac.dat response",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_deck(header, circuit, guesses, frequency, corner_hz, amplitudes):
    """The deck of one batch of amplitudes: a transient each, kept over the last whole period only."""
    period = 1 / frequency
    settle = SETTLE_TIME_CONSTANTS / (2 * math.pi * corner_hz)
    step = period / STEPS_PER_PERIOD

    # Keep two steps before the last period, since the first point kept may fall a step after the start
    lines = loop.opening("thd bench: tones", header, circuit, guesses)
    lines += [".control", "set wr_singlescale"]
    for amplitude in amplitudes:
        lines += [f"alter eid gain = {amplitude / 2:.9g}",
                  f"tran {step:.6g} {settle + period:.9g} {settle - 2 * step:.9g} {step:.6g}",
                  f"wrdata {record_name(amplitude)} v(xp) v(xn) v(inp) v(inn)",
                  f"echo thd bench: {1e3 * amplitude:g} mVpp at {frequency:.5g} Hz", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def record_name(amplitude):
    """The file of one amplitude's record."""
    return f"tone_{round(1e3 * amplitude)}mvpp.dat"


# Reduction ----------------------------------------------------------------------------------------------------------

def read_printed(text, names, where):
    """The values that the corner deck printed, each of which must be there."""
    printed = loop.read_printed(text, where)
    missing = [name for name in names if name not in printed]
    if missing:
        raise ThdError(f"{where}: lacks {', '.join(missing)}")
    return printed


def read_rows(text, columns, where):
    """Rows of a wrdata file with the scale and columns values each, in rising order of the scale."""
    return loop.read_rows(text, columns, where, error=ThdError)


def corner_frequency(rows, where):
    """(low-frequency gain, fc) from rows of (frequency, gain): where the gain first falls to 1 / sqrt(2) of its first
    value, interpolated on logarithmic axes."""
    low = rows[0][1]
    if low <= 0:
        raise ThdError(f"{where}: no gain at {rows[0][0]:g} Hz")
    target = low / math.sqrt(2)
    for (f1, g1), (f2, g2) in zip(rows, rows[1:]):
        if g1 >= target > g2:
            share = math.log(g1 / target) / math.log(g1 / g2)
            return low, f1 * (f2 / f1) ** share
    raise ThdError(f"{where}: the gain stays above {target:.4g} up to {rows[-1][0]:g} Hz, no corner in the sweep")


def whole_periods(times, frequency, where):
    """(start, count): the last whole periods of a record, ending at its last point."""
    span = (times[-1] - times[0]) * frequency
    count = math.floor(span + PERIOD_SLACK)
    if count < 1:
        raise ThdError(f"{where}: the record holds {span:.4f} of a period, less than one whole period")
    return times[-1] - count / frequency, count


def resampled(times, values, start, stop, count):
    """values at count points evenly spaced from start, up to but not including stop, by linear interpolation."""
    found, index = [], 0
    for point in range(count):
        time = start + (stop - start) * point / count
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        t1, t2 = times[index], times[index + 1]
        share = min(max((time - t1) / (t2 - t1), 0.0), 1.0)
        found.append(values[index] + share * (values[index + 1] - values[index]))
    return found


def harmonic_peaks(samples, periods, count=HARMONICS):
    """Peak amplitudes of harmonics 1 to count of samples that span a whole number of periods."""
    size = len(samples)
    peaks = []
    for harmonic in range(1, count + 1):
        turn = 2 * math.pi * harmonic * periods / size
        real = sum(value * math.cos(turn * index) for index, value in enumerate(samples))
        imaginary = sum(value * math.sin(turn * index) for index, value in enumerate(samples))
        peaks.append(2 * math.hypot(real, imaginary) / size)
    return peaks


def tone(rows, frequency, amplitude, common, where):
    """One amplitude's Tone from rows of (time, xp, xn, inp, inn), common being the outputs' level at rest."""
    times = [row[0] for row in rows]
    start, periods = whole_periods(times, frequency, where)
    stop = times[-1]
    size = RESAMPLED_PER_PERIOD * periods
    output = resampled(times, [row[1] - row[2] for row in rows], start, stop, size)
    stimulus = resampled(times, [row[3] - row[4] for row in rows], start, stop, size)
    harmonics = harmonic_peaks(output, periods)
    if harmonics[0] <= 0:
        raise ThdError(f"{where}: no fundamental in the output")
    levels = resampled(times, [(row[1] + row[2]) / 2 for row in rows], start, stop, size)
    input_peak = harmonic_peaks(stimulus, periods, count=1)[0]
    if input_peak <= 0:
        raise ThdError(f"{where}: no tone at the input")
    return Tone(amplitude, harmonics, input_peak, 1e3 * (max(levels) - min(levels)), 1e3 * (sum(levels) / size - common))


def amplitude_at_limit(tones, where, limit=LIMIT_PCT):
    """The input in Vpp at which THD reaches limit, interpolated between the two swept amplitudes that bracket it."""
    ordered = sorted(tones, key=lambda found: found.amplitude_vpp)
    if not ordered:
        raise ThdError(f"{where}: no amplitude was run")
    if ordered[0].thd_pct >= limit:
        raise ThdError(f"{where}: THD is {ordered[0].thd_pct:.3f} % already at the first amplitude, "
                       f"{1e3 * ordered[0].amplitude_vpp:g} mVpp; the sweep must start lower")
    for low, high in zip(ordered, ordered[1:]):
        if low.thd_pct < limit <= high.thd_pct:
            share = (limit - low.thd_pct) / (high.thd_pct - low.thd_pct)
            return low.amplitude_vpp + share * (high.amplitude_vpp - low.amplitude_vpp)
    raise ThdError(f"{where}: THD is {ordered[-1].thd_pct:.3f} % at the last amplitude, "
                   f"{1e3 * ordered[-1].amplitude_vpp:g} mVpp, still under {limit:g} %; the sweep must go further")


def figure_lines(tones, corner, code, printed):
    """The bench's figures: the 1 % input, the corner, the passband gain, the offset, the gate currents and the curve."""
    low_gain, corner_hz = corner
    first = min(tones, key=lambda found: found.amplitude_vpp)
    lines = [f"vin_pp_1pct = {amplitude_at_limit(tones, 'thd bench'):.6g}",
             f"fc_hz = {corner_hz:.6g}",
             f"dc_gain = {low_gain:.6g}",
             f"passband_gain = {first.gain:.6g}",
             f"passband_error_pct = {100 * abs(first.gain / low_gain - 1):.6g}",
             f"offset_mv = {1e3 * printed['offset']:.6g}",
             f"gate_current_inp_pa = {1e12 * printed['i(vgatep)']:.6g}",
             f"gate_current_inn_pa = {1e12 * printed['i(vgaten)']:.6g}",
             f"code = {code}"]
    for found in sorted(tones, key=lambda found: found.amplitude_vpp):
        name = f"{round(1e3 * found.amplitude_vpp)}mvpp"
        lines += [f"thd_pct_{name} = {found.thd_pct:.6g}", f"gain_{name} = {found.gain:.6g}",
                  f"common_swing_mv_{name} = {found.common_swing_mv:.6g}",
                  f"common_shift_mv_{name} = {found.common_shift_mv:.6g}"]
    return lines


# Bench --------------------------------------------------------------------------------------------------------------

def section_corner(kit, cells, header, folder, code, reference_na, capacitance_pf=loop.CAPACITANCE_PF):
    """(printed operating point, output level, (low-frequency gain, fc), guesses) of the section at one code.

    The operating point must pass the loop bench's check against the lone replica and VCM, or the run is void.
    """
    folder = Path(folder)
    circuit = elements(cells, kit, code, reference_na, capacitance_pf=capacitance_pf)
    replica, guesses = section.guesses(kit, cells, header, folder, code, reference_na, circuit)
    texts = loop.simulate(corner_deck(header, circuit, guesses), folder / "corner", ["op.txt", "ac.dat"], kit)
    names = ["v(xp)", "v(xn)", "offset", "v(x1_xgm_xr)", "v(x2_xgm_xr)", "i(vgatep)", "i(vgaten)"]
    printed = read_printed(texts["op.txt"], names, folder / "corner" / "op.txt")
    common = loop.check_point(printed, ["x1.xgm.xr", "x2.xgm.xr"], ["xp", "xn"], replica, kit.vcm, folder / "corner")
    corner = corner_frequency(read_rows(texts["ac.dat"], 1, folder / "corner" / "ac.dat"), folder / "corner" / "ac.dat")
    return printed, common, corner, guesses


def measure(kit, cells, header, folder, code, reference_na, amplitudes=AMPLITUDES_VPP, log=print):
    """The thd bench's figure lines at one code: the corner first, then the tone at fc/15 at rising amplitudes."""
    folder = Path(folder)
    printed, common, corner, guesses = section_corner(kit, cells, header, folder, code, reference_na)
    frequency = corner[1] / TONE_DIVISOR
    log(f"thd bench: code {code}, fc {corner[1]:.4f} Hz, gain {corner[0]:.5f} below it, tone at {frequency:.5f} Hz")

    # Run the amplitudes a batch at a time until THD reaches the limit
    circuit = elements(cells, kit, code, reference_na, frequency)
    tones = []
    for first in range(0, len(amplitudes), BATCH):
        batch = amplitudes[first:first + BATCH]
        run_folder = folder / f"tones_{first // BATCH}"
        outputs = [record_name(amplitude) for amplitude in batch]
        texts = loop.simulate(tone_deck(header, circuit, guesses, frequency, corner[1], batch), run_folder, outputs, kit)
        for amplitude, name in zip(batch, outputs):
            found = tone(read_rows(texts[name], 4, run_folder / name), frequency, amplitude, common, run_folder / name)
            log(f"thd bench: {1e3 * amplitude:g} mVpp, THD {found.thd_pct:.4f} %, gain {found.gain:.5f}, "
                f"common mode swings {found.common_swing_mv:.2f} mV and moves {found.common_shift_mv:+.2f} mV")
            tones.append(found)
        if any(found.thd_pct >= LIMIT_PCT for found in tones):
            break
    return figure_lines(tones, corner, code, printed)


def run(kit_name, environment):
    """Run the thd bench under signoff at its corner point, and return its figure lines."""
    kit, code, reference_na, cells = section.corner_inputs(kit_name, environment, "thd", error=ThdError)
    log = lambda line: print(line, file=sys.stderr, flush=True)
    return measure(kit, cells, environment["SIGNOFF_HEADER"], environment["SIGNOFF_DIR"], code, reference_na, log=log)


def main(argv=None):
    return loop.command_main("thd", "THD of a first-order section of two cbt_core at the trimmed code.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
