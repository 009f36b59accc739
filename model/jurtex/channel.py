"""Host board channel"""

import functools
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jurtex import prbs, spice

MU0 = 4e-7 * np.pi
LIGHT = 299792458.0
ETA0 = MU0 * LIGHT
COPPER_RESISTIVITY = 1.724e-8
Z0 = 50.0

VARIANTS = {"14": 14.0, "18": 18.0}
LOSS_FREQUENCY = 1e9
FIT_BAND = (1e6, 10e9)
REPORT_BAND = (10e6, 5e9)


@dataclass(frozen=True)
class Stripline:
    """Centred copper stripline between two planes in one laminate"""

    width: float = 127e-6
    thickness: float = 35e-6
    dk: float = 4.0
    df: float = 0.020
    dielectric_low: float = 1e3
    dielectric_high: float = 1e12

    def air_impedance(self, width, thickness, spacing):
        """Wheeler's stripline impedance with no dielectric"""
        x = thickness / spacing
        power = 2.0 / (1.0 + 2.0 / 3.0 * x / (1.0 - x))
        fringe = x / (np.pi * (1.0 - x)) * (
            1.0 - 0.5 * np.log((x / (2.0 - x)) ** 2 + (0.0796 * x / (width / spacing + 1.1 * x)) ** power))
        m = width / (spacing - thickness) + fringe
        a = 8.0 / (np.pi * m)
        return 30.0 * np.log(1.0 + 4.0 / (np.pi * m) * (a + np.sqrt(a * a + 6.27)))

    @functools.cached_property
    def spacing(self):
        """Plane spacing that gives 50 ohm at the stated Dk"""
        low, high = 1.01 * self.thickness, 100.0 * self.width
        for _ in range(200):
            middle = 0.5 * (low + high)
            if self.air_impedance(self.width, self.thickness, middle) / np.sqrt(self.dk) > Z0:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    @functools.cached_property
    def air_capacitance(self):
        return 1.0 / (self.air_impedance(self.width, self.thickness, self.spacing) * LIGHT)

    @functools.cached_property
    def inductance(self):
        return self.air_impedance(self.width, self.thickness, self.spacing) / LIGHT

    @functools.cached_property
    def resistance_dc(self):
        return COPPER_RESISTIVITY / (self.width * self.thickness)

    @functools.cached_property
    def skin_coefficient(self):
        """R_s of R = R_s sqrt(f), by Wheeler's incremental inductance rule"""
        step = 1e-9
        def recessed(n):
            return self.air_impedance(self.width - 2 * n, self.thickness - 2 * n, self.spacing + 2 * n)
        slope = (recessed(step) - recessed(-step)) / (2 * step)
        return np.sqrt(np.pi * MU0 * COPPER_RESISTIVITY) * slope / ETA0

    @functools.cached_property
    def debye(self):
        """Djordjevic-Sarkar spread and high-frequency permittivity for Dk and Df at 1 GHz"""
        decades = np.log10(self.dielectric_high / self.dielectric_low)
        shape = self.dielectric_shape(LOSS_FREQUENCY)
        spread = -self.dk * self.df * decades / shape.imag
        infinite = self.dk - spread / decades * shape.real
        return spread, infinite

    def dielectric_shape(self, freqs):
        return np.log10((self.dielectric_high + 1j * freqs) / (self.dielectric_low + 1j * freqs))

    def permittivity(self, freqs):
        spread, infinite = self.debye
        decades = np.log10(self.dielectric_high / self.dielectric_low)
        return infinite + spread / decades * self.dielectric_shape(np.asarray(freqs, dtype=float))

    def series_impedance(self, freqs):
        """Z' = R_dc + (1 + j) R_s sqrt(f) + j w L"""
        freqs = np.asarray(freqs, dtype=float)
        omega = 2 * np.pi * freqs
        skin = (1 + 1j) * self.skin_coefficient * np.sqrt(freqs)
        return self.resistance_dc + skin + 1j * omega * self.inductance

    def shunt_admittance(self, freqs):
        """Y' = j w C_air eps(f), so G = w C tan_delta"""
        omega = 2 * np.pi * np.asarray(freqs, dtype=float)
        return 1j * omega * self.air_capacitance * self.permittivity(freqs)


LINE = Stripline()


def parse_variant(variant):
    """Variant key from 14, '14' or 'channel14'"""
    key = str(variant).strip().removeprefix("channel")
    if key not in VARIANTS:
        raise ValueError(f"unknown channel variant {variant!r}: use one of {', '.join(VARIANTS)}")
    return key


def propagation(line, length, freqs):
    """Characteristic impedance and whole-line exponent gamma * length"""
    series = line.series_impedance(freqs)
    shunt = line.shunt_admittance(freqs)
    return np.sqrt(series / shunt), np.sqrt(series * shunt) * length


def line_matrix(line, length, freqs):
    impedance, exponent = propagation(line, length, freqs)
    return np.array([[np.cosh(exponent), impedance * np.sinh(exponent)],
                     [np.sinh(exponent) / impedance, np.cosh(exponent)]])


def matched_s21(matrix):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return 2.0 / (a + b / Z0 + c * Z0 + d)


def loss_db(values):
    return -20.0 * np.log10(np.abs(values))


@functools.lru_cache(maxsize=None)
def length(variant):
    """Line length that gives the variant's differential loss at 1 GHz"""
    target = VARIANTS[parse_variant(variant)]
    frequency = np.array([LOSS_FREQUENCY])
    low, high = 0.01, 20.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if loss_db(matched_s21(line_matrix(LINE, middle, frequency)))[0] > target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def s21(variant, freqs):
    """Analytic differential S21 of the line between 100 ohm differential ends"""
    freqs = np.maximum(np.asarray(freqs, dtype=float), 1e-3)
    return matched_s21(line_matrix(LINE, length(variant), freqs))


def loss_split(variant, frequency=LOSS_FREQUENCY):
    """Conductor and dielectric loss in dB, from alpha = R/2Z0 + G Z0/2"""
    freqs = np.array([frequency], dtype=float)
    impedance = abs(propagation(LINE, 1.0, freqs)[0][0])
    resistance = LINE.series_impedance(freqs).real[0]
    conductance = LINE.shunt_admittance(freqs).real[0]
    nepers = 20.0 / np.log(10.0) * length(variant)
    return nepers * resistance / (2 * impedance), nepers * conductance * impedance / 2


def phase_delay(variant, frequency=LOSS_FREQUENCY):
    """Phase delay of the line at one frequency"""
    exponent = propagation(LINE, length(variant), np.array([frequency], dtype=float))[1][0]
    return exponent.imag / (2 * np.pi * frequency)


# Lumped ladder


SECTIONS = 6
SECTION_DELAY = 10e-12
POLES_PER_DECADE = 2.0
POLE_BAND = (1e6, 30e9)


@dataclass
class Immittance:
    """Constant, reactive element and Foster branches of one series arm or shunt"""

    constant: float
    reactive: float
    poles: np.ndarray
    branches: np.ndarray

    def scaled(self, factor):
        return Immittance(self.constant * factor, self.reactive * factor, self.poles, self.branches * factor)

    def value(self, freqs):
        s = 2j * np.pi * np.asarray(freqs, dtype=float)
        foster = (self.branches[None, :] * s[:, None] / (self.poles[None, :] + s[:, None])).sum(axis=1)
        return self.constant + self.reactive * s + foster


@dataclass
class Ladder:
    arm: Immittance
    shunt: Immittance
    sections: int
    delay: float


def nonnegative_least_squares(matrix, target, iterations=500):
    """Lawson-Hanson active set"""
    columns = matrix.shape[1]
    solution = np.zeros(columns)
    passive = np.zeros(columns, dtype=bool)
    for _ in range(iterations):
        gradient = matrix.T @ (target - matrix @ solution)
        candidates = np.where(~passive & (gradient > 1e-12 * np.abs(gradient).max()))[0]
        if candidates.size == 0:
            break
        passive[candidates[np.argmax(gradient[candidates])]] = True
        for _ in range(columns):
            trial = np.zeros(columns)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target, rcond=None)[0]
            if np.all(trial[passive] > 0):
                solution = trial
                break
            blocked = passive & (trial <= 0)
            ratios = solution[blocked] / (solution[blocked] - trial[blocked])
            solution = solution + ratios.min() * (trial - solution)
            passive &= solution > 1e-15
    return solution


def fit_foster(freqs, target, constant, poles, importance=1.0):
    """Fit target - constant by j w X plus branches jw/(p + jw), all values positive"""
    s = 2j * np.pi * freqs
    basis = np.column_stack([s] + [s / (pole + s) for pole in poles])
    weight = importance / np.abs(target)
    residual = (target - constant) * weight
    matrix = basis * weight[:, None]
    values = nonnegative_least_squares(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([residual.real, residual.imag]))
    return Immittance(constant, values[0], np.asarray(poles), values[1:])


def section_targets(variant, freqs):
    """Half arm and shunt of one T section, with the line's delay taken out"""
    impedance, exponent = propagation(LINE, length(variant), freqs)
    delay = phase_delay(variant, FIT_BAND[1]) - SECTIONS * SECTION_DELAY
    section = (exponent - 2j * np.pi * freqs * delay) / SECTIONS

    # Fit each section to the exact T equivalent of its share of the line, not to R, L, G and C
    # per length. A few short sections that carry the whole loss would otherwise sit far from
    # 50 ohm, and the series and shunt branches then each hold part of both skin and dielectric loss.
    return impedance * np.tanh(section / 2), np.sinh(section) / impedance, delay


def pole_frequencies():
    decades = np.log10(POLE_BAND[1] / POLE_BAND[0])
    count = int(round(decades * POLES_PER_DECADE)) + 1
    return 2 * np.pi * np.logspace(np.log10(POLE_BAND[0]), np.log10(POLE_BAND[1]), count)


@functools.lru_cache(maxsize=None)
def ladder(variant):
    """Fit the loss ladder's T section to the delay-free line"""
    freqs = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 240)
    half_arm, shunt, delay = section_targets(variant, freqs)
    # pin R_dc so the DC loss is exact
    resistance = LINE.resistance_dc * length(variant) / (2 * SECTIONS)

    # weight each frequency by its share of the far-end signal
    importance = np.abs(s21(variant, freqs) * np.sqrt(half_arm * shunt))
    arm = fit_foster(freqs, half_arm, resistance, pole_frequencies(), importance)
    return Ladder(arm, fit_foster(freqs, shunt, 0.0, pole_frequencies(), importance), SECTIONS, delay)


def ladder_s21(variant, freqs):
    """S21 of the fitted ladder and its delay line, from the element values"""
    fit = ladder(variant)
    freqs = np.maximum(np.asarray(freqs, dtype=float), 1e-3)
    half_arm = fit.arm.value(freqs)
    shunt = fit.shunt.value(freqs)
    one = np.ones_like(half_arm)
    zero = np.zeros_like(half_arm)
    section = np.array([[one + half_arm * shunt, half_arm * (2 + half_arm * shunt)],
                        [shunt, one + half_arm * shunt]])
    total = np.array([[one, zero], [zero, one]])
    for _ in range(fit.sections):
        total = np.einsum("ijf,jkf->ikf", total, section)
    return matched_s21(total) * np.exp(-2j * np.pi * freqs * fit.delay)


# Netlist


def value(number):
    return f"{number:.6g}"


def arm_lines(name, start, end, arm):
    """Series R, L and parallel R-L branches in a chain"""
    parts = [("R", arm.constant, None)]
    if arm.reactive > 0:
        parts.append(("L", arm.reactive, None))
    parts += [("B", resistance, pole) for pole, resistance in zip(arm.poles, arm.branches)]
    nodes = [start] + [f"{name}_{k}" for k in range(1, len(parts))] + [end]
    lines = []
    for k, (kind, number, pole) in enumerate(parts):
        a, b = nodes[k], nodes[k + 1]
        if kind == "B":
            lines.append(f"R{name}_{k} {a} {b} {value(number)}")
            lines.append(f"L{name}_{k} {a} {b} {value(number / pole)}")
        else:
            lines.append(f"{kind}{name} {a} {b} {value(number)}")
    return lines


def shunt_lines(name, node, shunt):
    """Shunt C and series R-C branches to ground"""
    lines = [f"C{name} {node} 0 {value(shunt.reactive)}"]
    for k, (pole, conductance) in enumerate(zip(shunt.poles, shunt.branches), start=1):
        lines.append(f"R{name}_{k} {node} {name}_{k} {value(1.0 / conductance)}")
        lines.append(f"C{name}_{k} {name}_{k} 0 {value(conductance / pole)}")
    return lines


def prune(immittance, floor):
    """Drop branches too small to matter, so the netlist carries no zero values"""
    keep = immittance.branches > floor
    return Immittance(immittance.constant, immittance.reactive, immittance.poles[keep],
                      immittance.branches[keep])


def side_lines(side, fit, start, end):
    arm = prune(fit.arm, 1e-6 * fit.arm.branches.max())
    shunt = prune(fit.shunt, 1e-6 * fit.shunt.branches.max())
    lines = []
    nodes = [start] + [f"{side}{i}" for i in range(1, fit.sections + 1)] + [f"{side}_delay"]
    for i in range(fit.sections + 1):
        scale = 1.0 if i in (0, fit.sections) else 2.0
        lines += arm_lines(f"series_{side}{i}", nodes[i], nodes[i + 1], arm.scaled(scale))
        if i < fit.sections:
            lines += shunt_lines(f"shunt_{side}{i + 1}", nodes[i + 1], shunt)
    lines.append(f"Tdelay_{side} {side}_delay 0 {end} 0 Z0={value(Z0)} TD={value(fit.delay)} rel=10")
    return lines


def netlist(variant):
    """ngspice subcircuit of both lines"""
    key = parse_variant(variant)
    fit = ladder(key)
    conductor, dielectric = loss_split(key)
    whole = length(key)
    header = [
        f"* channel{key} written by jurtex.channel",
        f"* stripline {LINE.width * 1e6:.0f} um wide in {LINE.thickness * 1e6:.0f} um smooth copper, "
        f"planes {LINE.spacing * 1e6:.0f} um apart, {whole:.3f} m long",
        f"* laminate Dk {LINE.dk:g} and Df {LINE.df:g} at 1 GHz, Djordjevic-Sarkar from "
        f"{LINE.dielectric_low:.0e} to {LINE.dielectric_high:.0e} Hz",
        f"* differential loss at 1 GHz {VARIANTS[key]:.1f} dB: conductor {conductor:.2f} dB, "
        f"dielectric {dielectric:.2f} dB",
        f"* DC resistance {LINE.resistance_dc * whole:.2f} ohm per line, "
        f"delay at 1 GHz {phase_delay(key) * 1e9:.3f} ns",
        f"* {fit.sections} ladder sections holding the loss and dispersion, then a lossless line "
        f"of {fit.delay * 1e9:.4f} ns",
        "* two uncoupled 50 ohm lines, so the odd mode is the single-ended line",
    ]
    body = [f".subckt channel{key} inp inn outp outn"]
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        body.append(f"* line {side}")
        body += side_lines(side, fit, start, end)
    body.append(f".ends channel{key}")
    return "\n".join(header + body) + "\n"


def element_count(text):
    return sum(1 for line in text.splitlines() if line[:1] in "RLCT")


# ngspice runs


def terminated(key):
    """The channel between 50 ohm source and load ends, fed from nodes sp and sn"""
    return ["Rsp sp inp 50", "Rsn sn inn 50", f"Xchannel inp inn outp outn channel{key}",
            "Rlp outp 0 50", "Rln outn 0 50"]


def ac_deck(variant, start, stop, points):
    key = parse_variant(variant)
    return "\n".join([
        f"channel{key} between 50 ohm ends, AC",
        ".include channel.spice",
        "Vp sp 0 dc 0 ac 1",
        "Vn sn 0 dc 0 ac 1 180",
        *terminated(key),
        ".control",
        "set num_threads=1",
        f"ac lin {points} {start} {stop}",
        "set wr_singlescale",
        "wrdata ac.txt v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def transient_deck(variant, ui, edge, stop, step):
    key = parse_variant(variant)
    pulse = f"{value(edge)} {value(edge)} {value(ui - edge)} 1"
    return "\n".join([
        f"channel{key} between 50 ohm ends, one-UI pulse",
        ".include channel.spice",
        f"Vp sp 0 pulse(0 1 0 {pulse})",
        f"Vn sn 0 pulse(0 -1 0 {pulse})",
        *terminated(key),
        ".control",
        "set num_threads=1",
        f"tran {value(step)} {value(stop)} 0 {value(step)}",
        "set wr_singlescale",
        "linearize",
        "wrdata tran.txt v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def run_deck(variant, deck, folder, output):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.spice").write_text(netlist(variant))
    path = folder / f"{output}.sp"
    path.write_text(deck)
    spice.run(path, folder)
    return np.loadtxt(folder / f"{output}.txt")


def measured_s21(variant, start, stop, points, folder):
    """Differential S21 from an ngspice AC run of the netlist between 50 ohm ends"""
    table = run_deck(variant, ac_deck(variant, start, stop, points), folder, "ac")
    outp = table[:, 1] + 1j * table[:, 2]
    outn = table[:, 3] + 1j * table[:, 4]
    return table[:, 0], outp - outn


def measured_pulse(variant, ui, edge, stop, step, folder):
    """Far-end differential voltage for a 1 V differential pulse, from an ngspice transient"""
    table = run_deck(variant, transient_deck(variant, ui, edge, stop, step), folder, "tran")
    return table[:, 0], (table[:, 1] - table[:, 2]) / 2


# Time domain


def pulse_grid(ui, steps=32, span=256):
    """Sample times and FFT frequencies of a response span UIs long"""
    count = steps * span
    interval = ui / steps
    return np.arange(count) * interval, np.fft.rfftfreq(count, interval)


def pulse_spectrum(freqs, ui, edge):
    """One-UI pulse from t = 0 with linear edges, half-height width one UI"""
    return ui * np.sinc(freqs * ui) * np.sinc(freqs * edge) * np.exp(-1j * np.pi * freqs * (ui + edge))


def pulse_from_response(response, ui, edge, steps=32, span=256):
    """Pulse through a transfer function sampled on the pulse grid"""
    times, freqs = pulse_grid(ui, steps, span)
    return times, np.fft.irfft(response * pulse_spectrum(freqs, ui, edge), times.size) / (times[1] - times[0])


def transfer(variant, freqs, source_ohm=Z0, pad_farad=0.0, load_ohm=Z0):
    """Far-end over source voltage, with pads at both ends"""
    freqs = np.maximum(np.asarray(freqs, dtype=float), 1e-3)
    one = np.ones(freqs.size, dtype=complex)
    zero = np.zeros(freqs.size, dtype=complex)
    pad = 2j * np.pi * freqs * pad_farad
    source = np.array([[one, source_ohm * one], [zero, one]])
    shunt = np.array([[one, zero], [pad, one]])
    total = source
    for stage in (shunt, line_matrix(LINE, length(variant), freqs), shunt):
        total = np.einsum("ijf,jkf->ikf", total, stage)
    return 1.0 / (total[0, 0] + total[0, 1] / load_ohm)


def pulse_response(variant, ui, edge=60e-12, steps=32, span=256, source_ohm=Z0, pad_farad=0.0):
    """Far-end differential pulse for a 1 V differential source pulse of one UI"""
    freqs = pulse_grid(ui, steps, span)[1]
    return pulse_from_response(transfer(variant, freqs, source_ohm, pad_farad), ui, edge, steps, span)


def swing_ffe_off(variant, vdd=1.71, driver_ohm=55.0, edge=120e-12, pad_farad=200e-15, ui=500e-12, steps=64):
    """Far-end value on the seventh one of PRBS7 minus that on the last of six zeros, and its time"""
    bits = np.array(prbs.prbs7(127))
    times, freqs = pulse_grid(ui, steps, bits.size)
    response = transfer(variant, freqs, driver_ohm, pad_farad)

    # stretch the 20-80 % edge to a full linear ramp
    ramp = edge / 0.6

    # sample every bit at the phase of the pulse peak
    pulse = pulse_from_response(response, ui, ramp, steps, bits.size)[1]
    peak = int(np.argmax(pulse))

    # drive each side rail to rail, so the differential source swings +-vdd
    impulses = np.zeros(times.size)
    impulses[::steps] = vdd * (2.0 * bits - 1.0)
    spectrum = pulse_spectrum(freqs, ui, ramp) * response
    wave = np.fft.irfft(np.fft.rfft(impulses) * spectrum, times.size) / (times[1] - times[0])

    text = "".join(map(str, bits)) * 2
    seventh_one = (text.find("1" * 7) + 6) % bits.size
    last_zero = (text.find("0" * 6 + "1") + 5) % bits.size
    def sample(index):
        return wave[(index * steps + peak) % times.size]
    return sample(seventh_one) - sample(last_zero), peak * (times[1] - times[0])


# Plot and command line


def plot(path):
    """Loss of both variants from ngspice AC runs, with the analytic line"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        for key, colour in zip(VARIANTS, ("tab:blue", "tab:red")):
            print(f"channel{key}: ngspice AC run", flush=True)
            freqs, values = measured_s21(key, 10e6, 5e9, 500, Path(folder) / key)
            axes.plot(freqs / 1e9, loss_db(values), color=colour, label=f"channel{key}, ngspice")
            axes.plot(freqs / 1e9, loss_db(s21(key, freqs)), color="black", linestyle=":", linewidth=1.0)
            axes.plot([1.0], [VARIANTS[key]], "o", color=colour)
    axes.plot([], [], color="black", linestyle=":", linewidth=1.0, label="analytic line")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_xlim(0, 5)
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}", flush=True)


def summary():
    for key in VARIANTS:
        conductor, dielectric = loss_split(key)
        losses = loss_db(s21(key, [1e9, 2e9]))
        text = netlist(key)
        print(f"channel{key}: length {length(key):.3f} m, loss {losses[0]:.2f} dB at 1 GHz and "
              f"{losses[1]:.2f} dB at 2 GHz")
        print(f"  conductor {conductor:.2f} dB, dielectric {dielectric:.2f} dB, "
              f"DC resistance {LINE.resistance_dc * length(key):.2f} ohm per line")
        print(f"  delay at 1 GHz {phase_delay(key) * 1e9:.3f} ns, elements {element_count(text)}")
        swing, sample = swing_ffe_off(key)
        print(f"  FFE-off swing {swing:.3f} Vppd at 1.71 V and 55 ohm, sampled {sample * 1e9:.3f} ns "
              f"after launch", flush=True)


USAGE = "usage: python3 -m jurtex.channel netlist 14|18 | plot FILE.png | summary"


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "netlist":
            sys.stdout.write(netlist(argv[1]))
            return 0
        if len(argv) == 2 and argv[0] == "plot":
            plot(argv[1])
            return 0
        if argv == ["summary"]:
            summary()
            return 0
    except ValueError as error:
        print(f"jurtex.channel: {error}", file=sys.stderr)
        return 2
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
