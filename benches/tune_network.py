#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

F0 = 2.44e9  # carrier, Hz
NETWORK = Path(__file__).resolve().parent / "network.spice"

# ARRANGEMENT
# The same as the network ac bench and the board: die ground, package leads,
# bond wire and load.
BOND = 1e-9
BOND_RESISTANCE = 0.15
LEAD = 0.5e-9
LEAD_RESISTANCE = 0.1
DECOUPLING = 166e-12
DAMPING_RESISTANCE = 2.2
DAMPING = 332e-12
LOAD = 50.0

# KIT MIM
# cap_mim_m3_1 at the typical corner: 2 fF/um^2 over W and L each grown by 0.15 um.
MIM_AREA = 2e-15
MIM_GROWTH = 0.15
MIM_SIDE_LARGEST = 30.0
MIM_SIDE_SMALLEST = 2.0

TUNED = ("primary", "secondary", "feed", "shunt_side", "shunt_count", "series_side", "series_count")
# A network with a trap names its inductance, and the tuner sizes its MIM for 3f0.
TRAP_TUNED = ("trap_side", "trap_count")
FIXED = ("omega0", "quality", "primary_coupling", "secondary_coupling", "bypass_side", "bypass_count",
         "damping_resistance", "damping_side", "damping_count")
# transformer scales, nearest 1 first
SCALES = np.concatenate(([1.0], *[(1 + step, 1 - step) for step in np.arange(0.02, 0.51, 0.02)]))


class TuneError(Exception):
    pass


# VALUES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise TuneError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not np.isfinite(value):
        raise TuneError(f"'{text}' is not finite")
    return value


def mim_capacitance(side, count):
    return count * MIM_AREA * (side + MIM_GROWTH) ** 2


def mim_size(capacitance):
    count = max(1, int(np.ceil(capacitance / mim_capacitance(MIM_SIDE_LARGEST, 1) - 1e-9)))
    side = round(float(np.sqrt(capacitance / count / MIM_AREA) - MIM_GROWTH), 2)
    if side < MIM_SIDE_SMALLEST:
        raise TuneError(f"{capacitance * 1e12:.4f} pF needs a MIM under {MIM_SIDE_SMALLEST} um a side")
    return side, count


# NETWORK FILE

PARAM = re.compile(r"^(\.param\s+)(.*?)(\s*\$.*)?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


def read_network(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TuneError(f"{path}: unreadable ({error})")

    values = {}
    for line in lines:
        match = PARAM.match(line.strip())
        if match:
            for name, text in ASSIGNMENT.findall(match.group(2)):
                values[name.lower()] = spice_number(text)
    required = TUNED + FIXED + (("trap",) + TRAP_TUNED if "trap" in values else ())
    missing = [name for name in required if name not in values]
    if missing:
        raise TuneError(f"{path}: no .param for {', '.join(missing)}")
    for name in required:
        if values[name] <= 0:
            raise TuneError(f"{path}: {name} must be positive")
    for name in ("primary_coupling", "secondary_coupling"):
        if values[name] >= 1:
            raise TuneError(f"{path}: {name} must be under 1")
    return lines, values


def formatted(name, value):
    if name in ("primary", "secondary", "feed", "trap"):
        return f"{value * 1e9:.3f}n"
    if name.endswith("_count"):
        return str(int(value))
    return f"{value:.2f}"


def write_network(lines, values, path, heading):
    written = []
    for line in lines:
        match = PARAM.match(line.strip())
        if match:
            def replace(assignment):
                name = assignment.group(1).lower()
                if name in TUNED + TRAP_TUNED and name in values:
                    return f"{assignment.group(1)}={formatted(name, values[name])}"
                return assignment.group(0)
            line = match.group(1) + ASSIGNMENT.sub(replace, match.group(2)) + (match.group(3) or "")
        written.append(line)
    Path(path).write_text("\n".join([heading] + written) + "\n")


# NODAL ANALYSIS

class Circuit:
    def __init__(self):
        self.resistors = []
        self.capacitors = []
        self.inductors = {}
        self.couplings = []

    def resistor(self, first, second, value):
        self.resistors.append((first, second, value))

    def capacitor(self, first, second, value):
        self.capacitors.append((first, second, value))

    def inductor(self, name, first, second, value):
        self.inductors[name] = (first, second, value)

    def couple(self, first, second, coupling):
        self.couplings.append((first, second, coupling))

    def solve(self, frequencies, injected, reference):
        """Node voltages for currents injected from the reference node into others."""
        nodes = {node for first, second, _ in self.resistors + self.capacitors for node in (first, second)}
        nodes |= {node for first, second, _ in self.inductors.values() for node in (first, second)}
        nodes = sorted(nodes - {"0"})
        index = {node: number for number, node in enumerate(nodes)}
        size, branches = len(nodes), len(self.inductors)

        conductance = np.zeros((size, size))
        capacitances = np.zeros((size, size))
        for matrix, elements, admittance in ((conductance, self.resistors, lambda value: 1 / value),
                                             (capacitances, self.capacitors, lambda value: value)):
            for first, second, value in elements:
                stamp(matrix, index.get(first), index.get(second), admittance(value))

        incidence = np.zeros((size, branches))
        mutual = np.zeros((branches, branches))
        names = list(self.inductors)
        for branch, name in enumerate(names):
            first, second, value = self.inductors[name]
            mutual[branch, branch] = value
            if first in index:
                incidence[index[first], branch] = 1
            if second in index:
                incidence[index[second], branch] = -1
        for first, second, coupling in self.couplings:
            one, other = names.index(first), names.index(second)
            mutual[one, other] = mutual[other, one] = coupling * np.sqrt(mutual[one, one] * mutual[other, other])

        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequencies, float))[:, None, None]
        system = np.zeros((omega.shape[0], size + branches, size + branches), complex)
        system[:, :size, :size] = conductance + 1j * omega * capacitances
        system[:, :size, size:] = incidence
        system[:, size:, :size] = incidence.T
        system[:, size:, size:] = -1j * omega * mutual
        source = np.zeros(size + branches, complex)
        for node, current in injected.items():
            source[index[node]] += current
            source[index[reference]] -= current
        solution = np.linalg.solve(system, np.broadcast_to(source, system.shape[:2])[..., None])[..., 0]
        return {node: solution[:, number] for node, number in index.items()}


def stamp(matrix, first, second, admittance):
    for one, other, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if one is not None and other is not None:
            matrix[one, other] += sign * admittance


def capacitance(values, name):
    """A capacitor of the network, given as capacitance while it is tuned and as a MIM size after."""
    if f"{name}_cap" in values:
        return values[f"{name}_cap"]
    return mim_capacitance(values[f"{name}_side"], values[f"{name}_count"])


def arrangement(values, drain_cap, mim, lead):
    circuit = Circuit()
    omega0, quality = values["omega0"], values["quality"]
    primary, secondary, feed = values["primary"], values["secondary"], values["feed"]

    # network
    circuit.inductor("primaryp", "drainp", "primaryp", primary)
    circuit.resistor("primaryp", "tap", omega0 * primary / quality)
    circuit.inductor("primaryn", "tap", "primaryn", primary)
    circuit.resistor("primaryn", "drainn", omega0 * primary / quality)
    circuit.couple("primaryp", "primaryn", values["primary_coupling"])
    circuit.inductor("secondary", "secondary", "secondaryr", secondary)
    circuit.resistor("secondaryr", "vss", omega0 * secondary / quality)
    circuit.couple("primaryp", "secondary", values["secondary_coupling"])
    circuit.couple("primaryn", "secondary", values["secondary_coupling"])
    circuit.inductor("feed", "vddpa", "feed", feed)
    circuit.resistor("feed", "tap", omega0 * feed / quality)
    circuit.capacitor("vddpa", "vss", capacitance(values, "bypass"))
    circuit.resistor("vddpa", "snubber", values["damping_resistance"])
    circuit.capacitor("snubber", "vss", capacitance(values, "damping"))
    circuit.capacitor("secondary", "vss", capacitance(values, "shunt"))
    circuit.capacitor("secondary", "out", capacitance(values, "series"))
    if "trap" in values:
        circuit.inductor("trap", "secondary", "trapl", values["trap"])
        circuit.resistor("trapl", "trapr", omega0 * values["trap"] / quality)
        circuit.capacitor("trapr", "vss", capacitance(values, "trap"))

    # array
    circuit.capacitor("drainp", "vss", drain_cap)
    circuit.capacitor("drainn", "vss", drain_cap)
    if mim > 0:
        circuit.capacitor("drainp", "drainn", mim)

    # board
    circuit.inductor("bond", "out", "bond", BOND)
    circuit.resistor("bond", "load", BOND_RESISTANCE)
    circuit.resistor("load", "0", LOAD)
    circuit.inductor("vss", "vss", "vsslead", lead)
    circuit.resistor("vsslead", "0", LEAD_RESISTANCE)
    circuit.inductor("vddpa", "0", "vddpalead", lead)
    circuit.resistor("vddpalead", "vddpa", LEAD_RESISTANCE)
    circuit.inductor("vdd", "0", "vddlead", lead)
    circuit.resistor("vddlead", "vdd", LEAD_RESISTANCE)
    circuit.capacitor("vdd", "vss", DECOUPLING)
    circuit.resistor("vdd", "damping", DAMPING_RESISTANCE)
    circuit.capacitor("damping", "vss", DAMPING)
    return circuit


# FIGURES

def differential(circuit, frequencies):
    voltages = circuit.solve(frequencies, {"drainp": 1, "drainn": -1}, "vss")
    return voltages["drainp"] - voltages["drainn"], voltages["load"]


def even(circuit, frequencies):
    voltages = circuit.solve(frequencies, {"drainp": 1, "drainn": 1}, "vss")
    return voltages["drainp"] - voltages["vss"]


def edge(frequencies, magnitude, level, first, second):
    fraction = (level - magnitude[first]) / (magnitude[second] - magnitude[first])
    return frequencies[first] + fraction * (frequencies[second] - frequencies[first])


def loaded_q(circuit):
    frequencies = np.linspace(1e9, 5e9, 1601)
    magnitude = np.abs(differential(circuit, frequencies)[0])
    level = magnitude.max() / np.sqrt(2)
    inside = np.nonzero(magnitude >= level)[0]
    low, high = inside[0], inside[-1]
    if low == 0 or high == len(frequencies) - 1:
        raise TuneError("the -3 dB band of the differential impedance leaves 1 to 5 GHz")
    lower = edge(frequencies, magnitude, level, low - 1, low)
    upper = edge(frequencies, magnitude, level, high, high + 1)
    return np.sqrt(lower * upper) / (upper - lower)


def even_peak(circuit):
    frequencies = np.linspace(3e9, 7e9, 2001)
    magnitude = np.abs(even(circuit, frequencies))
    peak = int(np.argmax(magnitude))
    if peak in (0, len(frequencies) - 1):
        raise TuneError("the even-mode resonance lies outside 3 to 7 GHz")
    return frequencies[peak]


def figures(values, drain_cap, mim, lead=LEAD):
    circuit = arrangement(values, drain_cap, mim, lead)
    impedance, load = differential(circuit, [F0, 2 * F0, 3 * F0])
    power_in = 0.5 * impedance[0].real
    power_out = 0.5 * abs(load[0]) ** 2 / LOAD
    return {
        "z_diff_ohm": abs(impedance[0]),
        "z_diff_phase_deg": float(np.degrees(np.angle(impedance[0]))),
        "eff_pct": 100 * power_out / power_in,
        "q_loaded": loaded_q(circuit),
        "z_even_2f0_ohm": abs(even(circuit, [2 * F0])[0]),
        "f_even_ghz": even_peak(circuit) / 1e9,
        "transfer_2f0_db": 20 * np.log10(abs(load[1]) / abs(load[0])),
        "transfer_3f0_db": 20 * np.log10(abs(load[2]) / abs(load[0])),
    }


def trap_size(values):
    """MIM of the trap, series resonant with its inductance at 3f0."""
    return mim_size(1 / ((2 * np.pi * 3 * F0) ** 2 * values["trap"]))


# TUNING

def tune_feed(values, drain_cap, mim, lead):
    """Feed inductance that puts the peak of the even-mode impedance at 2f0."""
    def slope(feed):
        circuit = arrangement(dict(values, feed=feed), drain_cap, mim, lead)
        magnitude = np.abs(even(circuit, [2 * F0 * (1 - 1e-4), 2 * F0 * (1 + 1e-4)]))
        return magnitude[1] - magnitude[0]

    low, high = np.log(1e-12), np.log(5e-9)
    if slope(np.exp(low)) <= 0 or slope(np.exp(high)) >= 0:
        raise TuneError("no feed inductance from 1 pH to 5 nH puts the even-mode resonance at 4.88 GHz")
    for _ in range(60):
        middle = (low + high) / 2
        if slope(np.exp(middle)) > 0:
            low = middle
        else:
            high = middle
    return np.exp((low + high) / 2)


def tune_match(values, resistance, drain_cap, mim, lead, start=None):
    """Shunt and series capacitance for a real differential impedance of the target, or None."""
    def error(logs):
        trial = dict(values, shunt_cap=np.exp(logs[0]), series_cap=np.exp(logs[1]))
        impedance = differential(arrangement(trial, drain_cap, mim, lead), [F0])[0][0]
        return np.array([impedance.real / resistance - 1, impedance.imag / resistance])

    # start from the best point of a coarse grid, then Newton
    if start is None:
        grid = np.log(np.geomspace(0.02e-12, 40e-12, 16))
        logs = np.array(min(((shunt, series) for shunt in grid for series in grid),
                            key=lambda point: np.abs(error(np.array(point))).max()))
    else:
        logs = np.log(start)
    for _ in range(40):
        residual = error(logs)
        if np.abs(residual).max() < 1e-7:
            break
        jacobian = np.column_stack([(error(logs + step) - residual) / 1e-6 for step in np.eye(2) * 1e-6])
        try:
            logs = logs + np.clip(np.linalg.solve(jacobian, -residual), -0.5, 0.5)
        except np.linalg.LinAlgError:
            return None
    else:
        return None
    shunt, series = np.exp(logs)
    if not (1e-14 < shunt < 1e-10 and 1e-14 < series < 1e-10):
        return None
    return shunt, series


def tune(values, resistance, drain_cap, mim, lead=LEAD):
    """Element values for the target, scaling the transformer only where the MIMs alone cannot reach it."""
    if "trap" in values:
        values = dict(values)
        values["trap_side"], values["trap_count"] = trap_size(values)
    for scale in SCALES:
        trial = dict(values, primary=round(values["primary"] * scale, 12),
                     secondary=round(values["secondary"] * scale, 12))
        match = tune_match(trial, resistance, drain_cap, mim, lead)
        if match:
            break
    else:
        raise TuneError(f"no match reaches {resistance:g} ohm with the transformer scaled by 0.5 to 1.5")

    # The feed barely touches the odd mode, so one more match after it is enough.
    trial["feed"] = round(tune_feed(trial, drain_cap, mim, lead), 12)
    match = tune_match(trial, resistance, drain_cap, mim, lead, start=match)
    if not match:
        raise TuneError("the match lost the target after the feed was tuned")
    for name, value in zip(("shunt", "series"), match):
        trial[f"{name}_side"], trial[f"{name}_count"] = mim_size(value)
    return trial, scale


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tune the output network for a differential load and a drain capacitance.")
    parser.add_argument("--resistance", required=True, help="differential load at 2.44 GHz, ohm")
    parser.add_argument("--drain-cap", required=True, help="grounded capacitance per drain, e.g. 0.55p")
    parser.add_argument("--mim", default="0.40045p", help="tuning MIM across the drains (default 14 um by 14 um)")
    parser.add_argument("--lead", default="0.5n", help="package lead inductance")
    parser.add_argument("--network", default=str(NETWORK), help="network file whose values seed the tuning")
    parser.add_argument("--output", help="write the tuned network here")
    args = parser.parse_args(argv)

    try:
        resistance = spice_number(args.resistance)
        drain_cap = spice_number(args.drain_cap)
        mim = spice_number(args.mim)
        lead = spice_number(args.lead)
        if not 20 <= resistance <= 1000:
            raise TuneError(f"resistance {resistance:g} ohm is outside 20 to 1000 ohm")
        if not 0 < drain_cap <= 5e-12:
            raise TuneError(f"drain capacitance {drain_cap:g} F is outside 0 to 5 pF")
        if not 0 <= mim <= 5e-12:
            raise TuneError(f"MIM {mim:g} F is outside 0 to 5 pF")
        if not 0 < lead <= 5e-9:
            raise TuneError(f"lead {lead:g} H is outside 0 to 5 nH")

        lines, values = read_network(args.network)
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            tuned, scale = tune(values, resistance, drain_cap, mim, lead)
            results = figures(tuned, drain_cap, mim, lead)
        if abs(results["z_diff_ohm"] / resistance - 1) > 0.01 or abs(results["z_diff_phase_deg"]) > 1:
            raise TuneError(f"MIM rounding left {results['z_diff_ohm']:.2f} ohm at {results['z_diff_phase_deg']:.2f} deg")
        if abs(results["f_even_ghz"] / (2 * F0 / 1e9) - 1) > 0.005:
            raise TuneError(f"even-mode resonance at {results['f_even_ghz']:.3f} GHz")
    except (TuneError, FloatingPointError, np.linalg.LinAlgError) as error:
        print(f"tune_network: {error}", file=sys.stderr)
        return 1

    for name in TUNED + TRAP_TUNED:
        if name in tuned:
            print(f"{name} = {formatted(name, tuned[name])}")
    print(f"transformer_scale = {scale:.2f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    if scale != 1:
        print(f"note: the MIMs alone could not reach {resistance:g} ohm, so both windings are scaled by {scale:.2f}")

    if args.output:
        heading = (f"* Generated by benches/tune_network.py from {Path(args.network).name} for {resistance:g} ohm, "
                   f"{drain_cap * 1e12:g} pF per drain, {mim * 1e12:g} pF across and {lead * 1e9:g} nH leads. Do not edit.")
        write_network(lines, tuned, args.output, heading)
    return 0


if __name__ == "__main__":
    sys.exit(main())
