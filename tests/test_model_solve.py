import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import array_solve  # noqa: E402
import characterise  # noqa: E402


# CODES

def test_selected_cells_follow_the_thermometer_and_binary_lines():
    assert array_solve.selected(0) == []
    assert array_solve.selected(3) == [31, 32]
    assert array_solve.selected(4) == [0]
    assert array_solve.selected(6) == [0, 31]
    assert array_solve.selected(127) == list(range(33))
    weights = [array_solve.weight_of(index) for index in array_solve.selected(127)]
    assert sum(weights) == 127


def test_shares_sum_each_sides_scale_factors():
    scale = np.ones((2, 33))
    scale[0, 0] = 1.1
    scale[1, 31] = 0.9
    share = array_solve.shares(scale, 6)
    assert share[4, "p"] == (1, pytest.approx(1.1))
    assert share[2, "n"] == (1, pytest.approx(0.9))
    assert (1, "p") not in share


# INTERPOLATION AND ROOTS

def test_tricubic_is_exact_on_a_linear_function_and_holds_at_the_edges():
    x, y, z = np.array([0.0, 1.0, 3.0, 4.0]), np.array([0.0, 2.0, 3.0]), np.array([0.0, 0.5])
    grid = np.add.outer(np.add.outer(2 * x, -y), 4 * z)
    assert array_solve.tricubic(x, y, z, grid, 2.0, 1.0, 0.25) == pytest.approx(4 - 1 + 1)
    assert array_solve.tricubic(x, y, z, grid, 5.0, 1.0, 0.25) == pytest.approx(8 - 1 + 1)
    values = array_solve.tricubic(x, y, z, grid, np.array([0.5, 2.0]), np.array([0.0, 2.5]), np.array([0.0, 0.5]))
    assert values == pytest.approx([1.0, 4.0 - 2.5 + 2.0])


def test_tricubic_follows_a_curve_that_the_chords_miss():
    # y = x**2 on an even grid: the Hermite curve with secant slopes is exact
    # inside, where the chord is 0.25 high at the middle of an interval
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y, z = np.array([0.0, 1.0]), np.array([0.0, 1.0])
    grid = np.broadcast_to((x**2)[:, None, None], (5, 2, 2)).copy()
    assert array_solve.tricubic(x, y, z, grid, 2.5, 0.3, 0.7) == pytest.approx(6.25)
    assert array_solve.tricubic(x, y, z, grid, 1.5, 0.0, 0.0) == pytest.approx(2.25)


def test_cubic_weights_sum_to_one_and_pick_the_neighbours():
    axis = np.array([0.02, 0.15, 0.3, 0.45])
    indices, weights = array_solve.cubic_weights(axis, np.array([0.1, 0.2, 0.4]))
    assert np.sum(weights, axis=0) == pytest.approx([1.0, 1.0, 1.0])
    assert [int(index[1]) for index in zip(*indices)] == [0, 1, 2]


class FlatGrid:
    """Every quantity constant over a 2 by 2 by 2 grid, one value a name and key."""

    def __init__(self, values):
        self.names = list(values)
        self.keys = ("dc", "along1", "skew1", "c1", "second_re", "second_im")
        self.swing, self.even, self.drop = np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.0, 0.1])
        rows = np.array([[values[name][key] for key in self.keys] for name in self.names])
        self.stack = np.broadcast_to(rows, (2, 2, 2, *rows.shape)).copy()


def test_code_currents_add_each_cell_by_its_scale_and_half_the_mode():
    values = {"array": dict(dc=1.0, along1=2.0, skew1=0.0, c1=3.0, second_re=4.0, second_im=5.0),
              (4, "p"): dict(dc=10.0, along1=20.0, skew1=1.0, c1=30.0, second_re=40.0, second_im=-50.0),
              (2, "n"): dict(dc=100.0, along1=200.0, skew1=-3.0, c1=300.0, second_re=400.0, second_im=500.0)}
    cells = FlatGrid(values)
    share = {(4, "p"): (3, 2.7), (2, "n"): (1, 0.9)}
    total = array_solve.currents(cells, array_solve.code_stack(cells, share), 0.5, 0.2, 0.05)
    assert total["dc"] == pytest.approx(1.0 + 2.7 * 10.0 / 2 + 0.9 * 100.0 / 2)
    assert total["along1"] == pytest.approx(2.0 + 2.7 * 20.0 / 2 + 0.9 * 200.0 / 2)
    assert total["skew1"] == pytest.approx(2.7 * 1.0 / 2 - 0.9 * 3.0 / 2)
    # The capacitance counts cells, not their scale factors
    assert total["c1"] == pytest.approx(3.0 + 3 * 30.0 / 2 + 1 * 300.0 / 2)
    assert total["second"] == pytest.approx(4.0 + 2.7 * 40.0 / 2 + 0.9 * 400.0 / 2
                                            + 1j * (5.0 - 2.7 * 50.0 / 2 + 0.9 * 500.0 / 2))
    idle = array_solve.currents(cells, array_solve.code_stack(cells, {}), np.array([0.0, 1.0]), 0.0, 0.0)
    assert idle["dc"] == pytest.approx([1.0, 1.0])


def test_falling_crossings_keep_only_falls_in_order():
    steps = np.arange(6.0)
    excess = np.array([1.0, -1.0, 1.0, 3.0, -1.0, -2.0])
    assert array_solve.falling_crossings(steps, excess) == pytest.approx([0.5, 3.75])


def test_bisect_finds_the_root_and_refuses_a_wrong_bracket():
    assert array_solve.bisect(lambda v: 2.0 - v, 0.0, 5.0) == pytest.approx(2.0, abs=1e-4)
    with pytest.raises(array_solve.SolveError):
        array_solve.bisect(lambda v: v - 2.0, 0.0, 5.0)


# MISMATCH

def test_cell_scales_divide_by_the_single_cell_of_each_weight_and_side():
    p_side = np.full(33, 2.0e-3)
    n_side = np.full(33, 2.0e-3)
    p_side[31], n_side[31], p_side[32], n_side[32] = 1.0e-3, 1.1e-3, 0.5e-3, 0.5e-3
    p_side[3] = 2.2e-3
    single = {(4, "p"): 2.0e-3, (4, "n"): 2.0e-3, (2, "p"): 1.0e-3, (2, "n"): 1.0e-3,
              (1, "p"): 0.5e-3, (1, "n"): 0.5e-3}
    scale = array_solve.cell_scales(p_side, n_side, single)
    assert scale[0, 3] == pytest.approx(1.1)
    assert scale[1, 31] == pytest.approx(1.1)
    assert scale[0, 32] == pytest.approx(1.0)


def test_cell_scales_refuse_a_dead_or_doubled_cell():
    single = {(w, s): 1e-3 for w in (4, 2, 1) for s in ("p", "n")}
    currents = np.full(33, 1e-3)
    currents[5] = 2.5e-3
    with pytest.raises(array_solve.SolveError):
        array_solve.cell_scales(currents, np.full(33, 1e-3), single)
    single[2, "n"] = 0.0
    with pytest.raises(array_solve.SolveError):
        array_solve.cell_scales(np.full(33, 1e-3), np.full(33, 1e-3), single)


# WAKE

def wake_record(tau_precharge=5e-9, tau_ladder=30e-9, kick=0.01, final=1.7):
    time = np.arange(0, 700e-9, 0.5e-9)
    vcas = np.zeros_like(time)
    on = time >= 10.1e-9
    vcas[on] = (final - kick) * (1 - np.exp(-(time[on] - 10.1e-9) / tau_precharge))
    after = time >= 210.1e-9
    vcas[after] = final - kick * np.exp(-(time[after] - 210.1e-9) / tau_ladder)
    sleep = time >= 500.1e-9
    vcas[sleep] = final * np.exp(-(time[sleep] - 500.1e-9) / 20e-9)
    ivdd = np.where(sleep, 20e-9, 1e-3)
    return time, vcas, ivdd, np.full_like(time, 0.1e-6)


def test_wake_constants_of_a_known_record():
    result = array_solve.wake_constants(*wake_record())
    assert result["vcas_v"] == pytest.approx(1.7, rel=1e-3)
    assert result["precharge_tau_ns"] == pytest.approx(5.0, rel=0.1)
    assert result["wake_tau_ns"] == pytest.approx(30.0, rel=0.05)
    assert result["sleep_tau_ns"] == pytest.approx(20.0, rel=0.05)
    assert result["ivdd_sleep_ua"] == pytest.approx(0.02, rel=1e-3)


def test_wake_constants_tell_a_slow_ladder_from_a_fast_one():
    slow = array_solve.wake_constants(*wake_record(tau_ladder=60e-9))
    fast = array_solve.wake_constants(*wake_record(tau_ladder=15e-9))
    assert slow["wake_tau_ns"] == pytest.approx(2 * 30.0, rel=0.05)
    assert fast["wake_tau_ns"] == pytest.approx(15.0, rel=0.05)


def test_wake_constants_fail_when_vcas_never_rises():
    time, vcas, ivdd, ivddpa = wake_record()
    with pytest.raises(array_solve.SolveError):
        array_solve.wake_constants(time, 0 * vcas, ivdd, ivddpa)


# NETLIST AND RECORDS

EXTRACTED = """* extracted
.subckt coira_array DRAINP DRAINN GATEP0 GATEP31 GATEP32 VCAS VSS
X1 DRAINP VCAS xp0.mid VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5 pd=38 w=36 l=0.5
X2 xp0.mid GATEP0 VSS VSS sky130_fd_pr__nfet_01v8 ad=3 pd=15 w=13.5 l=0.15
X3 DRAINP VCAS xp31.mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5
X4 xp31.mid GATEP31 VSS VSS sky130_fd_pr__nfet_01v8 w=3.375 l=0.15
X5 DRAINP VCAS xp32.mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=0.5
X6 xp32.mid GATEP32 VSS VSS sky130_fd_pr__nfet_01v8 w=3.375 l=0.15
X7 DRAINP DRAINN sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw0 DRAINN DRAINP 1.9e-14
Cw1 DRAINP VSS 5e-14
Cw2 DRAINP xp0.mid 1e-16
Cw3 DRAINP GATEP0 2e-16
Cw4 VCAS VSS 1e-12
.ends
"""


def test_single_cells_are_picked_by_their_inner_node():
    text = characterise.single_cell_subckts(EXTRACTED)
    cell4 = text.split(".subckt char_cell4")[1].split(".ends")[0]
    assert "X1 DRAIN VCAS MID VSS" in cell4 and "X2 MID GATE VSS VSS" in cell4
    assert "X3" not in cell4
    assert "Cw2 DRAIN MID" in cell4 and "Cw3 DRAIN GATE" in cell4
    assert "X4 MID GATE VSS VSS" in text.split(".subckt char_cell2")[1].split(".ends")[0]


def test_bus_lines_keep_the_drain_capacitors_and_the_mim_only():
    lines = characterise.bus_lines(EXTRACTED).splitlines()
    assert "X7_bus BUSP BUSN sky130_fd_pr__cap_mim_m3_1 l=14 w=14" in lines
    assert "Cw0_bus BUSN BUSP 1.9e-14" in lines
    assert "Cw1_bus BUSP 0 5e-14" in lines
    assert not any(line.startswith(("Cw2", "Cw3", "Cw4")) for line in lines)


def test_bus_lines_refuse_an_array_without_its_mim():
    with pytest.raises(characterise.CharacteriseError):
        characterise.bus_lines(EXTRACTED.replace("X7 DRAINP DRAINN", "X7 VCAS VSS"))


def test_array_dc_currents_subtract_the_idle_point(tmp_path):
    rows = [" v-sweep ip in"]
    for point in range(67):
        p_on = 2e-3 + point * 1e-6 if 1 <= point <= 33 else 0.0
        n_on = 1e-3 if point >= 34 else 0.0
        rows.append(f"{point} {1e-9 + p_on} {2e-9 + n_on}")
    path = tmp_path / "array_dc.txt"
    path.write_text("\n".join(rows) + "\n")
    p_side, n_side = characterise.array_dc_currents(path)
    assert p_side[0] == pytest.approx(2.001e-3)
    assert p_side[32] == pytest.approx(2.033e-3)
    assert n_side == pytest.approx(np.full(33, 1e-3))
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.array_dc_currents(path)


def test_simplified_waveform_stays_within_its_tolerance():
    time = np.linspace(0, 1, 1001)
    values = np.clip(10 * np.sin(2 * np.pi * time), -1, 1)
    keep = characterise.simplified(time, values, 0.01)
    assert len(keep) < 100
    assert np.max(np.abs(np.interp(time, time[keep], values[keep]) - values)) <= 0.01


# CELL GRID

def grid_point(currents):
    """A cell-run point: every current zero but those given, as (dc, f0, 2f0)."""
    names = ["i(vmbusp)", "i(vmbusn)"]
    for weight in (4, 2, 1):
        for state in ("on", "off"):
            for side in ("p", "n"):
                names += [f"i(vm{weight}{state}{side})", f"i(vvdd{weight}{state}{side})"]
    point = {name: (0.0, 0j, 0j) for name in names}
    point.update(currents)
    return point


def test_a_cell_switching_apart_from_the_reference_keeps_its_current_whole():
    # The N side's weight-4 cell conducts 5 degrees after the P side's and
    # has no capacitance. Its lag is its own current's, not a capacitance.
    align, lag = 0.3, np.radians(-5.0)
    reference = 1e-3 * np.exp(1j * align)
    currents = {"i(vm4onp)": (1e-3, reference, 0j), "i(vm4onn)": (1e-3, -reference * np.exp(1j * lag), 0j)}
    point = grid_point(currents)
    cells = array_solve.CellGrid([0.1, 0.2], [0.0, 0.1], [0.0, 0.1], 1.5, align, [point] * 8, point)
    assert cells.skew[4, "p"] == pytest.approx(0.0, abs=1e-12)
    assert cells.skew[4, "n"] == pytest.approx(lag)
    n_side = cells.at((4, "n"), 0.2, 0.0, 0.0)
    assert n_side["c1"] == pytest.approx(0.0, abs=1e-18)
    phasor = (n_side["along1"] + 1j * n_side["skew1"]) * cells.u1
    assert np.angle(phasor / (reference * np.exp(1j * lag))) == pytest.approx(0.0, abs=1e-9)
    assert cells.at((4, "p"), 0.2, 0.0, 0.0)["skew1"] == pytest.approx(0.0, abs=1e-15)


# CARRIER DELAY

def test_carrier_early_adds_the_die_drop_to_the_pre_drivers_load():
    driver = {"carrier_delay_ps": 202.8, "carrier_delay_code0_ps": 201.4, "carrier_delay_per_v_ps": 160.0}
    assert array_solve.carrier_early(driver, 127, 0.0) == pytest.approx(0.0)
    assert array_solve.carrier_early(driver, 0, 0.0) == pytest.approx(1.4e-12)
    # 10 mV of drop delays the carrier by 1.6 ps, at any code
    assert array_solve.carrier_early(driver, 127, 0.01) == pytest.approx(-1.6e-12)
    assert array_solve.carrier_early(driver, 0, 0.01) == pytest.approx(-0.2e-12)


def carrier_file(path, delay):
    f0 = 2.44e9
    time = np.arange(0, 3 / f0, 1e-12)
    with open(path, "w") as handle:
        handle.write("time source carp\n")
        for moment in time:
            handle.write(f"{moment:.6e} {np.cos(2 * np.pi * f0 * moment):.6e} "
                         f"{np.cos(2 * np.pi * f0 * (moment - delay)):.6e}\n")


def test_delay_per_volt_of_two_driver_runs(tmp_path):
    carrier_file(tmp_path / "nominal.txt", 200e-12)
    carrier_file(tmp_path / "low.txt", 203.2e-12)
    assert characterise.delay_per_volt(tmp_path / "nominal.txt", tmp_path / "low.txt", 0.02) == pytest.approx(160.0, rel=1e-3)
    # a faster run at the lower VDD reads as a negative figure, not a period late
    assert characterise.delay_per_volt(tmp_path / "low.txt", tmp_path / "nominal.txt", 0.02) == pytest.approx(-160.0, rel=1e-3)
    with pytest.raises(characterise.measure.MeasureError):
        characterise.delay_per_volt(tmp_path / "nominal.txt", tmp_path / "missing.txt", 0.02)


def test_network_results_need_the_die_resistances():
    text = "\n".join(["real(zdiff_half) = 16.9", "imag(zdiff_half) = 29.98", "real(transfer) = 0.5",
                      "imag(transfer) = -0.2", "real(zeven) = 3.0", "imag(zeven) = 38.4", "rdc_side = 0.25",
                      "rdie_pa = 0.1", "rdie_core = 0.2"])
    network = characterise.network_results(text)
    assert network["z_f0"] == pytest.approx(16.9 + 29.98j)
    assert network["r_die_core"] == pytest.approx(0.2) and network["r_die_pa"] == pytest.approx(0.1)
    with pytest.raises(characterise.CharacteriseError):
        characterise.network_results(text.replace("rdie_core = 0.2", ""))
