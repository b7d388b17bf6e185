#!/usr/bin/env python3
import numpy as np

F0 = 2.44e9
OMEGA = 2 * np.pi * F0
THERMOMETER_CELLS = 31
CELLS_A_SIDE = 33
WEIGHTS = (4, 2, 1)
TOLERANCE = 1e-6   # volts
EVEN_STEPS = 49       # scan for the even-mode term's crossings
SWING_STEPS = 46      # scan for the swing's crossings
DROP_ITERATIONS = 30
DROP_TOLERANCE = 1e-4  # volts


class SolveError(Exception):
    pass


def weight_of(index):
    return 4 if index < THERMOMETER_CELLS else 2 if index == THERMOMETER_CELLS else 1


def selected(code):
    """Cells on at a code: thermometer cells 0 to n-1, then cell 31 (weight 2) and 32 (weight 1)."""
    cells = list(range(code >> 2))
    if code & 2:
        cells.append(THERMOMETER_CELLS)
    if code & 1:
        cells.append(THERMOMETER_CELLS + 1)
    return cells


# ALIGNMENT

def alignment(point):
    """Phase of the weight-4 cell's current, so that the drain's trough meets its peak.

    The P drain is mean - swing cos(wt + align): its trough is at wt = -align,
    and a sink current of phasor |I| exp(j phi) peaks at wt = -phi.
    """
    current = point["i(vm4onp)"][1] - point["i(vm4offp)"][1]
    if abs(current) == 0:
        raise SolveError("the selected cell draws no fundamental current")
    return float(np.angle(current))


# CELL GRID

class CellGrid:
    """Each quantity on the grid of swing, even-mode term and mean drop.

    A fundamental current is split into the cell's own current, at the phase
    of its own gate, and a capacitance across the drain's fundamental u:
    I = c u exp(j d) + j w C |V| u. The cell's own current stays with the
    carrier when the drain's phase moves, the capacitance turns with the drain.
    d is zero for the weight-4 cell on the P side, whose current sets u. The
    other cells' gates switch a little apart from it (the binary cells' own
    pre-drivers, the N side's CARN), and d is each one's phase from it in the
    alignment run. The 2f0 current is kept whole.
    """

    def __init__(self, swings, evens, drops, vddpa, align, points, alignment_point):
        self.swing = np.array(swings) * vddpa
        self.even = np.array(evens) * vddpa
        self.drop = np.array(drops, dtype=float)
        shape = (len(swings), len(evens), len(drops))
        if len(points) != np.prod(shape):
            raise SolveError(f"{len(points)} grid points, not {np.prod(shape)}")
        self.u1 = -np.exp(1j * align)
        self.u2 = np.exp(2j * align)
        self.quantities = {}
        self.predriver_supply = {}

        def grid(function):
            values = np.array([function(point) for point in points], dtype=complex)
            return values.reshape(shape)

        swing = self.swing[:, None, None]

        def split(dc, first, second, delta=0.0):
            # The cell's own current and the capacitance at f0, and the 2f0 current whole
            along1 = np.real(first / self.u1)
            skew = along1 * np.tan(delta)
            capacitance1 = (np.imag(first / self.u1) - skew) / (OMEGA * swing)
            return {"dc": np.real(dc), "along1": along1, "skew1": skew, "c1": capacitance1,
                    "second_re": np.real(second), "second_im": np.imag(second)}

        reference = alignment_point["i(vm4onp)"][1] - alignment_point["i(vm4offp)"][1]
        self.skew = {}

        # Idle array: the buses and MIM, and every cell off, as copies of the
        # single cells. Differential and even parts of the two sides.
        def idle(point, side, order):
            return (point[f"i(vmbus{side})"][order] + THERMOMETER_CELLS * point[f"i(vm4off{side})"][order]
                    + point[f"i(vm2off{side})"][order] + point[f"i(vm1off{side})"][order])

        dc = grid(lambda p: (idle(p, "p", 0) + idle(p, "n", 0)) / 2)
        first = grid(lambda p: (idle(p, "p", 1) - idle(p, "n", 1)) / 2)
        second = grid(lambda p: (idle(p, "p", 2) + idle(p, "n", 2)) / 2)
        self.quantities["array"] = split(dc, first, second)

        # Each weight's cell on each side, selected against not selected. The
        # N side's fundamental enters the differential mode with its sign
        # turned, so it is split along -u.
        for weight in WEIGHTS:
            for side, sign in (("p", 1), ("n", -1)):
                on, off = f"i(vm{weight}on{side})", f"i(vm{weight}off{side})"
                delta = float(np.angle(sign * (alignment_point[on][1] - alignment_point[off][1]) / reference))
                self.skew[weight, side] = delta
                dc = grid(lambda p: p[on][0] - p[off][0])
                first = grid(lambda p: sign * (p[on][1] - p[off][1]))
                second = grid(lambda p: p[on][2] - p[off][2])
                self.quantities[weight, side] = split(dc, first, second, delta)
                # The pre-driver's supply current, selected against not, from
                # the alignment run, the only one with every pre-driver
                supply = -(alignment_point[f"i(vvdd{weight}on{side})"][0]
                           - alignment_point[f"i(vvdd{weight}off{side})"][0])
                self.predriver_supply[weight, side] = float(np.real(supply))

        # Every quantity stacked on one last axis, so that one interpolation serves all
        self.names = list(self.quantities)
        self.keys = ("dc", "along1", "skew1", "c1", "second_re", "second_im")
        self.stack = np.stack([np.stack([np.real(self.quantities[name][key]) for key in self.keys], axis=-1)
                               for name in self.names], axis=-2)

    def at_all(self, swing, even, drop):
        """Every quantity at one point, or at arrays of points: {name: {key: value}}."""
        values = tricubic(self.swing, self.even, self.drop, self.stack, swing, even, drop)
        return {name: {key: values[..., index, column] for column, key in enumerate(self.keys)}
                for index, name in enumerate(self.names)}

    def at(self, name, swing, even, drop):
        return self.at_all(swing, even, drop)[name]


def interval(axis, value):
    value = np.clip(value, axis[0], axis[-1])
    index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def cubic_weights(axis, value):
    """Indices and weights of the four samples around each value, for a cubic
    Hermite curve whose slopes are the secants across each sample's two
    neighbours (one-sided at the ends), held at the edges.
    """
    value = np.clip(np.asarray(value, dtype=float), axis[0], axis[-1])
    last = len(axis) - 1
    index = np.clip(np.searchsorted(axis, value) - 1, 0, last - 1)
    indices = [np.clip(index + offset, 0, last) for offset in (-1, 0, 1, 2)]
    x0, x1, x2, x3 = (axis[i] for i in indices)
    h = x2 - x1
    s = (value - x1) / h
    h00, h10 = 2 * s**3 - 3 * s**2 + 1, s**3 - 2 * s**2 + s
    h01, h11 = -2 * s**3 + 3 * s**2, s**3 - s**2
    before, after = h / (x2 - x0), h / (x3 - x1)
    weights = [-h10 * before, h00 - h11 * after, h01 + h10 * before, h11 * after]
    return indices, weights


def tricubic(axis_x, axis_y, axis_z, values, x, y, z):
    """Cubic in the first two axes, linear in the third, held at the edges."""
    x, y, z = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (x, y, z)))
    ix, wx = cubic_weights(axis_x, x)
    iy, wy = cubic_weights(axis_y, y)
    k, fz = interval(axis_z, np.asarray(z, dtype=float))
    # All 32 corners in one gather, which the solve's many small calls need
    index_x = np.stack([i for i in ix for _ in range(8)])
    index_y = np.stack([j for _ in range(4) for j in iy for _ in range(2)])
    index_z = np.stack([k + dk for _ in range(16) for dk in (0, 1)])
    weight = np.stack([a * b * c for a in wx for b in wy for c in (1 - fz, fz)])
    corners = values[index_x, index_y, index_z]
    return np.sum(weight[(...,) + (None,) * (values.ndim - 3)] * corners, axis=0)


# MISMATCH

def cell_scales(p_side, n_side, single_dc):
    """Each array cell's DC current over that of the single cell whose curves it takes."""
    scales = np.zeros((2, CELLS_A_SIDE))
    for row, (side, currents) in enumerate((("p", p_side), ("n", n_side))):
        for index in range(CELLS_A_SIDE):
            reference = single_dc[weight_of(index), side]
            if reference <= 0:
                raise SolveError(f"weight-{weight_of(index)} cell on side {side} draws no DC current")
            scales[row, index] = currents[index] / reference
    if np.any(scales < 0.5) or np.any(scales > 1.5):
        raise SolveError(f"cell scale factors out of range: {scales.min():.3f} to {scales.max():.3f}")
    return scales


# SOLVE

def shares(scale, code):
    """Sum of the selected cells' scale factors for each weight and side."""
    total = {}
    for index in selected(code):
        for row, side in enumerate(("p", "n")):
            key = weight_of(index), side
            count, factor = total.get(key, (0, 0.0))
            total[key] = count + 1, factor + scale[row, index]
    return total


def code_stack(cells, share):
    """The grid's quantities summed over the cells selected at one code: the idle
    array, and each weight and side's selected cells added with their own scale
    factor, halved by the mode. Interpolation is linear, so the sum can be taken
    on the grid once a code rather than at every point.
    """
    weights = np.zeros((len(cells.names), len(cells.keys)))
    weights[cells.names.index("array")] = 1.0
    for key, (count, factor) in share.items():
        row = cells.names.index(key)
        weights[row] = factor / 2
        weights[row, cells.keys.index("c1")] = count / 2
    return np.einsum("sednk,nk->sedk", cells.stack, weights)


def currents(cells, stack, swing, even, drop):
    """Differential-mode f0 and even-mode 2f0 parts, and DC, of one side's sink current."""
    values = tricubic(cells.swing, cells.even, cells.drop, stack, swing, even, drop)
    total = {key: values[..., column] for column, key in enumerate(cells.keys)}
    total["second"] = total["second_re"] + 1j * total["second_im"]
    return total


def bisect(function, low, high, tolerance=1e-5):
    """A root of a function that is positive at low and negative at high."""
    f_low, f_high = function(low), function(high)
    if f_low < 0 or f_high > 0:
        raise SolveError(f"no crossing between {low:.4g} and {high:.4g}")
    while high - low > tolerance:
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def falling_crossings(steps, excess):
    """Where a sampled function falls through zero, by linear interpolation between samples."""
    crossings = []
    for index in range(len(steps) - 1):
        if excess[index] > 0 >= excess[index + 1]:
            share = excess[index] / (excess[index] - excess[index + 1])
            crossings.append(steps[index] + share * (steps[index + 1] - steps[index]))
    return crossings


def solve_code(cells, network, scale, code, vddpa, start_drop=0.0):
    """Drain swing, even-mode term and mean drop at one code.

    At f0, V = -c u Z / (1 + j w C Z), with Z the network's half differential
    impedance and c, C the cells' current along u and their capacitance. At
    2f0 the cells' current is I0 + Y V2: I0 is its value with no even-mode
    term, which the fundamental drives through the cells' nonlinear
    capacitance, and Y the secant admittance to the even-mode term, so that
    V2 = -Ze I0 / (1 + Ze Y) with Ze the network's even-mode impedance. The
    drains' mean falls by the network's DC resistance times a side's DC
    current.

    The even-mode term is taken along its half-sine direction, and the highest
    crossing where the returned term falls through the assumed one is kept.
    The swing is the highest crossing of the returned drain's amplitude with
    the assumed one, and the mean drop is iterated around both.
    """
    stack = code_stack(cells, shares(scale, code))
    evens = np.linspace(0.0, cells.even[-1], EVEN_STEPS)

    def drain(swing, even, drop):
        swing, even, drop = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (swing, even, drop)))
        # The point and the same point without its even-mode term, in one interpolation
        both = currents(cells, stack, np.stack([swing, swing]), np.stack([even, np.zeros_like(even)]),
                        np.stack([drop, drop]))
        total = {key: value[0] for key, value in both.items()}
        source = both["second"][1]
        with np.errstate(divide="ignore", invalid="ignore"):
            admittance = np.where(even > 0, (total["second"] - source) / (even * cells.u2), 0.0)
        z_even = network["z_even"]
        even_phasor = -z_even * source / (1 + z_even * admittance)
        z_f0 = network["z_f0"] / (1 + 1j * OMEGA * total["c1"] * network["z_f0"])
        phasor = -(total["along1"] + 1j * total["skew1"]) * cells.u1 * z_f0
        return phasor, np.real(even_phasor / cells.u2), total

    def highest_even(returned):
        crossings = falling_crossings(evens, returned - evens)
        if crossings:
            return crossings[-1]
        return 0.0 if returned[0] <= 0 else evens[-1]

    def even_at(swing, drop):
        return highest_even(drain(np.full_like(evens, swing), evens, np.full_like(evens, drop))[1])

    def excess(swing, drop):
        even = even_at(swing, drop)
        return float(np.abs(drain(swing, even, drop)[0])) - swing

    def excess_scan(drop):
        # The whole swing by even-mode mesh in one evaluation
        mesh_swing, mesh_even = np.meshgrid(swings, evens, indexing="ij")
        returned = drain(mesh_swing, mesh_even, np.full_like(mesh_swing, drop))[1]
        chosen = np.array([highest_even(row) for row in returned])
        phasor = drain(swings, chosen, np.full_like(swings, drop))[0]
        return np.abs(phasor) - swings

    swings = np.linspace(0.0, cells.swing[-1], SWING_STEPS)
    drop = start_drop
    for _ in range(DROP_ITERATIONS):
        values = excess_scan(drop)
        if values[-1] > 0:
            raise SolveError(f"code {code}: the swing passes the grid's top, {swings[-1]:.3f} V")
        index = max(i for i in range(len(swings) - 1) if values[i] > 0 >= values[i + 1])
        swing = bisect(lambda value: excess(value, drop), swings[index], swings[index + 1])
        even = even_at(swing, drop)
        phasor, _, total = drain(swing, even, drop)
        new_drop = network["r_dc"] * float(total["dc"])
        if abs(new_drop - drop) < DROP_TOLERANCE:
            return phasor, even, new_drop, total
        drop = new_drop
    raise SolveError(f"code {code}: the drains' mean did not settle")


def carrier_early(driver, code, die_drop):
    """How much earlier the carrier reaches the pre-drivers at a code than at
    code 127 in the driver run, in seconds.

    The selected pre-drivers load the carrier, so that delay is taken linear
    in the code between the driver runs at codes 0 and 127. Those runs hold
    die VDD at the board's, and the leads' resistance lowers it by die_drop
    (volts) at the code's own currents, which delays the carrier further.
    """
    loading = (driver["carrier_delay_ps"] - driver["carrier_delay_code0_ps"]) * (127 - code) / 127
    return (loading - driver["carrier_delay_per_v_ps"] * die_drop) * 1e-12


def solve_codes(cells, network, driver, scale, vddpa):
    source = driver["source_phasor"]
    def predriver_supply(code):
        return sum(cells.predriver_supply[weight_of(index), side] for index in selected(code) for side in ("p", "n"))

    supply_127 = predriver_supply(127)
    rows = [{"code": 0, "amplitude_v": 0.0, "phase_deg": float("nan"), "ivddpa_ma": 0.0, "ivdd_ma": 0.0}]
    drop = 0.0
    for code in range(1, 128):
        # Each code starts from the last one's mean drop
        drain, even, drop, total = solve_code(cells, network, scale, code, vddpa, drop)
        supply = predriver_supply(code)
        ivdd = driver["ivdd_127_ma"] + (supply - supply_127) * 1e3
        die_drop = network["r_die_core"] * ivdd * 1e-3 + network["r_die_pa"] * 2 * float(total["dc"])
        early = carrier_early(driver, code, die_drop)
        load = network["transfer"] * 2 * drain * np.exp(1j * OMEGA * early)
        rows.append({
            "code": code,
            "amplitude_v": abs(load),
            "phase_deg": float(np.degrees(np.angle(load / source))),
            "ivddpa_ma": 2 * float(total["dc"]) * 1e3,
            "ivdd_ma": ivdd,
            "die_drop_v": die_drop,
            "swing_v": abs(drain),
            "even_v": even,
            "drop_v": drop,
        })
    # Code 0 drives nothing: its phase is that of code 1, and its currents those of the idle array
    rows[0]["phase_deg"] = rows[1]["phase_deg"]
    total = currents(cells, code_stack(cells, shares(scale, 0)), 0.0, 0.0, 0.0)
    rows[0]["ivddpa_ma"] = 2 * float(total["dc"]) * 1e3
    rows[0]["ivdd_ma"] = driver["ivdd_127_ma"] - supply_127 * 1e3
    return rows


# WAKE

def wake_constants(time, vcas, ivdd, ivddpa, bias_on=10.1e-9, precharge_off=210.1e-9, sleep_at=500.1e-9):
    def mean_between(values, start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise SolveError(f"wake record has no samples between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
        return float(np.mean(values[inside]))

    final = mean_between(vcas, sleep_at - 100e-9, sleep_at - 1e-9)
    if final <= 0:
        raise SolveError("VCAS never rose")

    def first_time(condition, start):
        index = np.nonzero(condition & (time > start))[0]
        if len(index) == 0:
            return None
        return float(time[index[0]])

    # Precharge: time to 63% of the final value
    rise = first_time(vcas >= (1 - np.exp(-1)) * final, bias_on)
    if rise is None or rise > precharge_off:
        raise SolveError("VCAS did not reach 63% of its final value during the precharge")
    precharge_tau = rise - bias_on

    # Ladder: the residual's fall by a factor e from its largest value after
    # the precharge ends (the precharge switch's release kicks VCAS)
    residual = np.abs(final - vcas)
    after = np.nonzero((time >= precharge_off) & (time <= precharge_off + 100e-9))[0]
    if len(after) < 2:
        raise SolveError("wake record has no samples after the precharge")
    peak = after[np.argmax(residual[after])]
    fall = first_time(residual <= residual[peak] / np.e, time[peak])
    if fall is None or fall > sleep_at:
        raise SolveError("VCAS did not settle after the precharge")
    wake_tau = fall - time[peak]

    # Settling within 1% for good, counted from BIAS_EN
    outside = np.nonzero((residual > 0.01 * final) & (time < sleep_at))[0]
    settle = (time[outside[-1]] if len(outside) else bias_on) - bias_on

    # Sleep pull-down and currents
    down = first_time(vcas <= final / np.e, sleep_at)
    if down is None:
        raise SolveError("VCAS did not fall in sleep")
    end = time[-1]
    return {
        "vcas_v": final,
        "precharge_tau_ns": precharge_tau * 1e9,
        "wake_tau_ns": wake_tau * 1e9,
        "sleep_tau_ns": (down - sleep_at) * 1e9,
        "settle_us": settle * 1e6,
        "ivdd_sleep_ua": mean_between(ivdd, end - 100e-9, end) * 1e6,
        "ivddpa_sleep_ua": mean_between(ivddpa, end - 100e-9, end) * 1e6,
    }
