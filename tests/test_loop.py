"""Known answers for the loop bench's own measurements"""
import re
from pathlib import Path

import numpy as np
import pytest

from benches import loop, spice


def curve(v):
    return 4.0e9 + 100e6 * (v - 0.9) + 20e6 * (v - 0.9) ** 2


def test_tuning_fit_recovers_a_quadratic():
    print("tuning fit: quadratic through three free runs")
    fit = loop.tuning_fit([(0.58, curve(0.58)), (0.85, curve(0.85)), (1.12, curve(1.12))])
    assert loop.fit_vctrl(fit, 4.0e9) == pytest.approx(0.9, abs=1e-6)
    assert loop.fit_slope(fit, 0.9) == pytest.approx(100e6, rel=1e-6)
    assert loop.fit_slope(fit, 1.1) == pytest.approx(108e6, rel=1e-6)
    assert fit[0] == pytest.approx(20e6, rel=1e-6)


def test_tuning_fit_takes_points_in_any_order():
    print("tuning fit: points given high to low")
    fit = loop.tuning_fit([(1.12, curve(1.12)), (0.58, curve(0.58)), (0.85, curve(0.85))])
    assert loop.fit_vctrl(fit, curve(0.7)) == pytest.approx(0.7, abs=1e-6)


def test_tuning_fit_rejects_bad_runs():
    print("tuning fit: falling, repeated or missing points must fail")
    with pytest.raises(spice.SimulationError):
        loop.tuning_fit([(0.58, 4.02e9), (0.85, 4.0e9), (1.12, 3.98e9)])
    with pytest.raises(spice.SimulationError):
        loop.tuning_fit([(0.85, 4.0e9), (0.85, 4.0e9), (1.12, 4.02e9)])
    with pytest.raises(spice.SimulationError):
        loop.tuning_fit([(0.58, 3.98e9), (1.12, 4.02e9)])
    with pytest.raises(spice.SimulationError):
        loop.tuning_fit([(0.58, 3.98e9), (0.85, float("nan")), (1.12, 4.02e9)])


def test_target_outside_the_window_fails():
    print("tuning fit: 4.2 GHz lies beyond the window")
    fit = loop.tuning_fit([(0.58, curve(0.58)), (0.85, curve(0.85)), (1.12, curve(1.12))])
    with pytest.raises(spice.SimulationError):
        loop.fit_vctrl(fit, 4.2e9)


def test_pump_code_from_the_count_difference():
    print("pump code: 3.95 and 4.01 GHz count 2022 and 2053")
    chosen = loop.pump_code(3.95e9, 4.01e9)
    assert (chosen["count_low"], chosen["count_high"], chosen["difference"]) == (2022, 2053, 31)
    assert chosen["code"] == 2


def test_pump_code_follows_the_gain():
    print("pump code: doubling the span lowers the code, swapping the taps gives the smallest current")
    assert loop.pump_code(3.95e9, 4.07e9)["code"] == 0
    assert loop.pump_code(3.98e9, 4.01e9)["code"] == 7
    swapped = loop.pump_code(4.01e9, 3.95e9)
    assert swapped["difference"] == -31
    assert swapped["code"] == 7


def test_pump_code_rejects_a_dead_oscillator():
    print("pump code: zero frequency must fail")
    with pytest.raises(ValueError):
        loop.pump_code(0.0, 4.0e9)


def test_tap_levels_follow_the_supply():
    print("taps: ratiometric to VDD")
    assert loop.tap_voltage(3, 1.8) == pytest.approx(0.58)
    assert loop.tap_voltage(12, 1.71) == pytest.approx(1.12 * 0.95)
    assert loop.nearest_tap(0.9934) == 10
    assert loop.nearest_tap(0.9934 * 0.95, 1.71) == 10
    assert loop.nearest_tap(2.0) == 15


def test_register_writes_hold_the_bus_across_each_edge():
    print("register port: BANK 9 then CTRL 61, then STATUS")
    edge = 100e-9
    changes = loop.register_writes([(loop.BANK, 9), (loop.CTRL, 61)], edge)
    start = edge - loop.T_REF / 2

    def level(name, moment):
        value = 0
        for when, new in changes[name]:
            if when <= moment:
                value = new
        return value

    def bus(moment, prefix, bits):
        return sum(level(f"{prefix}{k}", moment) << k for k in range(bits))

    assert level("reg_we", start - 1e-9) == 0
    assert (bus(edge, "reg_addr", 4), bus(edge, "reg_wdata", 8), level("reg_we", edge)) == (2, 9, 1)
    second = edge + loop.T_REF
    assert (bus(second, "reg_addr", 4), bus(second, "reg_wdata", 8), level("reg_we", second)) == (0, 61, 1)
    after = edge + 2 * loop.T_REF
    assert (bus(after, "reg_addr", 4), level("reg_we", after)) == (loop.STATUS, 0)


def test_bit_pwl_text():
    print("register port: PWL with 100 ps edges")
    text = loop.bit_pwl([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.8)
    assert text == "pwl(0 0 1.000000e-09 0 1.100000e-09 1.8 3.000000e-09 1.8 3.100000e-09 0)"


def trk_levels(t, code, bypass=0):
    """TRK bits and bypass as logic levels, holding CODE."""
    levels = {f"trk{k}": np.full_like(t, 1.8 * ((code >> k) & 1)) for k in range(7)}
    levels["trk_bypass"] = np.full_like(t, 1.8 * bypass)
    return levels


def test_logic_status_reads_the_end_of_the_run():
    print("logic status: LOCK rises 2.05 us after release, DAC code 10, LOL clear, TRK 65")
    t = np.linspace(0, 4e-6, 4001)
    levels = {
        "lock": np.where(t > 3.05e-6, 1.8, 0.0),
        "reg_rdata1": np.zeros_like(t),
        "dac3": np.full_like(t, 1.8), "dac2": np.zeros_like(t),
        "dac1": np.full_like(t, 1.8), "dac0": np.zeros_like(t),
        **trk_levels(t, 65),
    }
    status = loop.logic_status(t, levels, 1.8, 1.0e-6)
    assert status == {"lock": 1, "lol": 0, "dac_code": 10, "trk_code": 65, "trk_bypass": 0,
                      "lock_us": pytest.approx(2.05, abs=2e-3)}
    levels.update(trk_levels(t, 2, bypass=1))
    status = loop.logic_status(t, levels, 1.8, 1.0e-6)
    assert (status["trk_code"], status["trk_bypass"]) == (2, 1)
    levels["lock"] = np.zeros_like(t)
    levels["reg_rdata1"] = np.full_like(t, 1.8)
    status = loop.logic_status(t, levels, 1.8, 1.0e-6)
    assert (status["lock"], status["lol"], status["lock_us"]) == (0, 1, -1.0)


def test_logic_status_reads_clear_of_the_last_edge():
    print("logic status: DAC code 10 read 2 ns before it steps to 11 on the last sample")
    t = np.linspace(0, 4e-6, 4001)
    late = np.where(t > 3.999e-6, 1.8, 0.0)
    levels = {"lock": np.full_like(t, 1.8), "reg_rdata1": np.zeros_like(t),
              "dac3": np.full_like(t, 1.8), "dac2": np.zeros_like(t),
              "dac1": np.full_like(t, 1.8), "dac0": late, **trk_levels(t, 64)}
    assert loop.logic_status(t, levels, 1.8, 1.0e-6)["dac_code"] == 11
    assert loop.logic_status(t, levels, 1.8, 1.0e-6, 4e-6 - 2e-9)["dac_code"] == 10


def test_standin_frequency_matches_the_fit():
    print("stand-in: f0 + kv dv + kv2 dv^2")
    start = {"frequency": 4.0e9, "kv": 120e6, "kv2": -30e6, "vctrl": 0.99}
    assert loop.standin_frequency(start, 0.99) == 4.0e9
    assert loop.standin_frequency(start, 1.09) == pytest.approx(4.0e9 + 12e6 - 0.3e6)


def test_fitted_start_is_the_quadratics_own_lock_point():
    print("settling start from the search: 0.9 V, 100 MHz/V, 20 MHz/V^2 and the gain runs' pump code")
    fit = loop.tuning_fit([(1.12, curve(1.12)), (0.58, curve(0.58)), (0.85, curve(0.85))])
    start = loop.fitted({"code": 9, "fit": fit, "gain": {"code": 2}})
    assert start["vctrl"] == pytest.approx(0.9, abs=1e-6)
    assert start["kv"] == pytest.approx(100e6, rel=1e-6)
    assert start["kv2"] == pytest.approx(20e6, rel=1e-6)
    assert start["frequency"] == pytest.approx(4.0e9, abs=1.0)
    assert abs(start["error"]) < 1.0
    assert (start["code"], start["icp"]) == (9, 2)
    # the stand-in built from it runs at the fit's frequency either side of the lock point
    assert loop.standin_frequency(start, 1.0) == pytest.approx(curve(1.0), abs=1.0)
    assert loop.standin_frequency(start, 0.7) == pytest.approx(curve(0.7), abs=1.0)


def test_fitted_start_rejects_a_curve_without_the_target():
    print("settling start: a fit that never reaches 4 GHz inside the window must fail")
    fit = loop.tuning_fit([(0.58, 3.70e9), (0.85, 3.72e9), (1.12, 3.74e9)])
    with pytest.raises(spice.SimulationError):
        loop.fitted({"code": 0, "fit": fit, "gain": {"code": 4}})


def test_average_power_of_a_known_current():
    print("power: 10 mA from 1.8 V")
    t = np.linspace(0, 10e-9, 101)
    assert loop.average_power(t, np.full_like(t, -10e-3), 1.8, 2e-9, 8e-9) == pytest.approx(18e-3)
    with pytest.raises(spice.SimulationError):
        loop.average_power(t, np.full_like(t, -10e-3), 1.8, 20e-9, 30e-9)


PARAMETERS = {"icp_codes": [155e-6 + 40e-6 * k for k in range(8)], "pfd_gain_small": 1.36,
              "pfd_gain_large": 1.0, "n": 32, "f_ref": 125e6, "rz": 9.3e3, "cz": 50e-12, "cp": 1.4e-12,
              "r3": 8e3, "c3": 0.83e-12}
START = {"icp": 4, "kv": 120e6, "error": 0.0}


def test_check_comparison_of_the_model_with_itself_is_zero():
    print("check comparison: the model's own trajectory plus an offset")
    from model import transient
    model = transient.run(loop.model_loop(PARAMETERS, START), 100e-12, 0.0, 9)
    percent, _ = loop.compare_check(PARAMETERS, START, model.errors - 30e-12, -30e-12)
    assert percent == pytest.approx(0.0, abs=1e-6)


def test_check_comparison_scales_with_the_gap():
    print("check comparison: 20 ps off in the last cycle is 20 ps over the first error, either sign")
    from model import transient
    model = transient.run(loop.model_loop(PARAMETERS, START), 100e-12, 0.0, 9)

    # the first pump pulse moves the first error a little below the 100 ps start
    assert model.errors[0] == pytest.approx(100e-12, rel=1e-5)
    for sign in (1, -1):
        measured = model.errors.copy()
        measured[-1] += sign * 20e-12
        percent, _ = loop.compare_check(PARAMETERS, START, measured, 0.0)
        assert percent == pytest.approx(100 * 20e-12 / model.errors[0], rel=1e-6)


def test_check_comparison_rejects_short_or_flat_runs():
    print("check comparison: two cycles, a NaN or a start at lock must fail")
    with pytest.raises(spice.SimulationError):
        loop.compare_check(PARAMETERS, START, [100e-12, 90e-12], 0.0)
    with pytest.raises(spice.SimulationError):
        loop.compare_check(PARAMETERS, START, [100e-12, np.nan, 80e-12], 0.0)
    with pytest.raises(spice.SimulationError):
        loop.compare_check(PARAMETERS, START, [-25e-12, -26e-12, -27e-12], -30e-12)


def test_missing_cosimulation_library_fails(tmp_path, monkeypatch):
    print("logic: a missing library must fail")
    monkeypatch.setenv("LOOP_COSIM_LIB", str(tmp_path / "none.so"))

    class Args:
        dir = str(tmp_path)
    with pytest.raises(spice.SimulationError):
        loop.cosim_library(Args())


def test_loop_checks_catch_a_wrong_count_and_sign():
    print("checks: 31 tank cycles and a falling VCTRL both fail")
    start = {"error": 0.1e6}
    good = {"ratio_min": 32, "ratio_max": 32, "div_edges": 10, "rise_mv": 30.0}
    assert loop.loop_checks(start, good) == []
    assert len(loop.loop_checks(start, {**good, "ratio_min": 31})) == 1
    assert len(loop.loop_checks(start, {**good, "rise_mv": -5.0})) == 1
    assert len(loop.loop_checks({"error": 3e6}, good)) == 1


RTL = Path(__file__).resolve().parents[1] / "rtl"


def widths(text, keyword):
    """Width of each signal declared with KEYWORD in Verilog TEXT."""
    found = {}
    for match in re.finditer(rf"\b{keyword}\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text):
        msb, lsb, name = match.groups()
        found[name] = int(msb) - int(lsb) + 1 if msb else 1
    return found


def bit_names(concatenation, sizes):
    """Node names of a Verilog concatenation, MSB first, as the bench spells them."""
    names = []
    for word in (word.strip() for word in concatenation.split(",")):
        part = re.fullmatch(r"(\w+)\s*\[(\d+)(?::(\d+))?\]", word)
        if part:
            signal, msb = part.group(1), int(part.group(2))
            lsb = int(part.group(3)) if part.group(3) else msb
            assert lsb <= msb < sizes[signal], word
            names += [f"{signal.lower()}{k}" for k in range(msb, lsb - 1, -1)]
            continue
        width = sizes[word]
        names += [word.lower()] if width == 1 else [f"{word.lower()}{k}" for k in range(width - 1, -1, -1)]
    return names


def wrapper_order():
    text = (RTL / "midrune_cosim.v").read_text()
    sizes = widths(text, "wire")
    unpacked = re.search(r"assign\s*\{([^}]*)\}\s*=\s*inputs\s*;", text).group(1)
    packed = re.search(r"assign\s+outputs\s*=\s*\{([^}]*)\}\s*;", text).group(1)
    return sizes, bit_names(unpacked, sizes), bit_names(packed, sizes)


def test_cosim_wrapper_packs_in_the_bench_order():
    print("cosim: wrapper concatenations against LOGIC_INPUTS and LOGIC_OUTPUTS")
    sizes, inputs, outputs = wrapper_order()
    assert inputs == loop.LOGIC_INPUTS
    assert outputs == loop.LOGIC_OUTPUTS
    assert (sizes["inputs"], sizes["outputs"]) == (len(inputs), len(outputs)) == (18, 32)


def test_cosim_bit_positions():
    print("cosim: REF is input bit 17, DIV bit 0, LOCK output bit 28, TRK_BYPASS bit 0")
    _, inputs, outputs = wrapper_order()

    def bit(names, name):
        return len(names) - 1 - names.index(name)
    assert (bit(inputs, "ref"), bit(inputs, "reg_addr0"), bit(inputs, "reg_we"), bit(inputs, "div")) == (17, 11, 2, 0)
    assert (bit(outputs, "reg_rdata6"), bit(outputs, "reg_rdata1"), bit(outputs, "lock")) == (31, 29, 28)
    assert (bit(outputs, "bank0"), bit(outputs, "dac0")) == (23, 19)
    assert (bit(outputs, "icp2"), bit(outputs, "cp_hiz"), bit(outputs, "bias_en")) == (16, 12, 8)
    assert (bit(outputs, "trk6"), bit(outputs, "trk0"), bit(outputs, "trk_bypass")) == (7, 1, 0)


def test_cosim_wrapper_matches_the_logic_ports():
    print("cosim: every port of midrune_ctrl has a wrapper wire of its width")
    ports = {**widths((RTL / "midrune_ctrl.sv").read_text(), "input"),
             **widths((RTL / "midrune_ctrl.sv").read_text(), "output")}
    sizes, _, _ = wrapper_order()
    assert len(ports) == 25
    for name, width in ports.items():
        assert sizes[name] == width, name


def test_logic_lines_keep_the_port_order():
    print("cosim: the d_cosim instance lists its nodes in LOGIC order and drives only pll_top pins")
    lines = loop.logic_lines(1.8, "midrune_cosim", {"code": 9, "icp": 3, "tap": 10}, 7.6e-9)
    instance = next(line for line in lines if line.startswith("alogic"))
    inputs, outputs = re.findall(r"\[([^]]*)\]", instance)
    assert inputs.split() == ["d_" + name for name in loop.LOGIC_INPUTS]
    assert outputs.split() == ["q_" + name for name in loop.LOGIC_OUTPUTS]
    assert 'simulation="./midrune_cosim"' in "\n".join(lines)
    status = {name for name in loop.LOGIC_OUTPUTS if name.startswith("reg_rdata")} | {"lock", "cal_fail"}
    assert loop.LOGIC_DRIVEN == set(loop.LOGIC_OUTPUTS) - status


def test_free_run_top_swaps_only_the_tracking_dac():
    print("free-run netlist: trk_dac replaced by its static stand-in on the same nets")
    whole = loop.top_netlist("none").splitlines()
    free = loop.top_netlist("trk").splitlines()
    xtrk = [line.split() for line in whole if line.split()[:1] == ["xtrk"]]
    stand = [line.split() for line in free if line.split()[:1] == ["xtrkb"]]
    assert len(xtrk) == 1 and len(stand) == 1
    assert stand[0][1:-1] == xtrk[0][1:-1] and stand[0][-1] == "trk_behav"
    rest = [line for line in whole if line.split()[:1] != ["xtrk"]]
    assert [line for line in free if line.split()[:1] != ["xtrkb"] and line != "* stand-ins"] == rest


def ramp_record(stop=150e-9, ramp=-2.5e13, step=5e-12):
    """Tank and DIV of an oscillator whose frequency falls linearly from 4 GHz, and one settling node."""
    t = np.arange(0.0, stop, step)
    cycles = 4.0e9 * t + ramp * t ** 2 / 2
    tank = 0.5 * np.sin(2 * np.pi * cycles)
    div = 0.9 * (1 + np.tanh(20 * np.sin(2 * np.pi * (cycles / loop.RATIO - 0.01))))
    node = 0.8 + 0.05 * (1 - np.exp(-t / 60e-9))
    return t, div, tank, {"vwell5": node}


def test_free_trajectory_follows_a_known_ramp():
    print("long free run: 4 GHz falling 25 kHz a ns gives each DIV period's offset from the preset window")
    ramp = -2.5e13
    t, div, tank, nodes = ramp_record(ramp=ramp)
    found = loop.free_trajectory(t, div, tank, 1.8, 20e-9, nodes)
    edges = found["edges"]
    middle = (edges[0] + edges[loop.FREE_PERIODS]) / 2
    assert found["reference"] == pytest.approx(4.0e9 + ramp * middle, abs=2e3)
    expected = ramp * ((found["start"] + found["end"]) / 2 - middle)
    assert np.max(np.abs(found["offset"] - expected)) < 2e3
    assert np.all(found["start"] > 20e-9) and found["frequency"].size == edges.size - 1
    assert found["amplitude"] == pytest.approx(np.full(found["frequency"].size, 0.5), abs=1e-3)

    # the node's mean over each period against its integral
    a, b = found["start"], found["end"]
    mean = 0.85 - 0.05 * 60e-9 * (np.exp(-a / 60e-9) - np.exp(-b / 60e-9)) / (b - a)
    assert np.max(np.abs(found["nodes"]["vwell5"] - mean)) < 1e-6


def test_trajectory_at_a_moment_reads_three_periods():
    print("long free run: the offset at 100 ns spans three DIV periods centred there; 1000 ns is past the run")
    ramp = -2.5e13
    t, div, tank, nodes = ramp_record(ramp=ramp)
    found = loop.free_trajectory(t, div, tank, 1.8, 20e-9, nodes)
    point = loop.trajectory_at(found, 100e-9)
    assert abs((point["start"] + point["end"]) / 2 - 100e-9) <= loop.T_REF / 2
    assert point["end"] - point["start"] == pytest.approx(loop.FREE_PERIODS * loop.T_REF, rel=1e-3)
    middle = (found["edges"][0] + found["edges"][loop.FREE_PERIODS]) / 2
    assert point["offset"] == pytest.approx(ramp * ((point["start"] + point["end"]) / 2 - middle), abs=2e3)
    assert point["nodes"]["vwell5"] == pytest.approx(0.85 - 0.05 * np.exp(-100e-9 / 60e-9), abs=2e-4)
    assert loop.trajectory_at(found, 1000e-9) is None


def test_exponential_fit_finds_the_time_constant():
    print("exponential fit: 60 ns settling node and a 400 ns frequency sag")
    times = np.arange(100e-9, 1000e-9, 8e-9)
    fit = loop.exponential_fit(times, 0.85 - 0.05 * np.exp(-times / 60e-9))
    assert fit["tau"] == pytest.approx(60e-9, rel=0.02)
    assert fit["final"] == pytest.approx(0.85, abs=1e-5)
    sag = loop.exponential_fit(times, -3.0 * (1 - np.exp(-times / 400e-9)))
    assert sag["tau"] == pytest.approx(400e-9, rel=0.02) and sag["final"] == pytest.approx(-3.0, rel=0.01)
    assert not sag["at_limit"]
    with pytest.raises(spice.SimulationError):
        loop.exponential_fit(times[:3], times[:3])


def test_free_trajectory_rejects_short_or_garbled_records():
    print("long free run: a record that ends in the preset window, holds a NaN, runs back or drops tank cycles must fail")
    t, div, tank, nodes = ramp_record()
    errors = (spice.SimulationError, ValueError)
    with pytest.raises(errors):
        short = t < 45e-9
        loop.free_trajectory(t[short], div[short], tank[short], 1.8, 20e-9)
    with pytest.raises(errors):
        broken = tank.copy()
        broken[5000] = np.nan
        loop.free_trajectory(t, div, broken, 1.8, 20e-9)
    with pytest.raises(errors):
        backwards = t.copy()
        backwards[[6000, 6001]] = backwards[[6001, 6000]]
        loop.free_trajectory(backwards, div, tank, 1.8, 20e-9)
    with pytest.raises(errors):
        stalled = tank.copy()
        stalled[(t > 60e-9) & (t < 61e-9)] = 0.3
        loop.free_trajectory(t, div, stalled, 1.8, 20e-9)
    with pytest.raises(errors):
        loop.free_trajectory(t, div[:-1], tank, 1.8, 20e-9)


NETLIST = """* two cells as a netlist hands them over
.subckt vco_core tp tn vctrl vtrk b0 b1 b2 b3 en VDD VSS
xmsrc1 vwell1 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
xcwell1 vwell1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr1 vmp1 vwell1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
+ mult=1
xcc1 tp vmp1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xplate fp0 gp0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends vco_core
.subckt vco_source ct ibp en bypass VDD VSS
xm1 ct gate middle VSS sky130_fd_pr__nfet_01v8 w=10 l=1
xr2 gate line1 VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt cml_div2_4g INP INN OUTP OUTN IBN EN VDD VSS
xm1 hm INP nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
rl hm VDD 800
.ends
.subckt cml_div2_2g INP INN OUTP OUTN IBN EN VDD VSS
xm1 ss INN nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
"""


def test_subckt_nets_are_the_internal_ones():
    print("slow nets: the internal nets of one subcircuit, its ports and parameters left out")
    nets = loop.subckt_nets(NETLIST, "vco_core")
    assert {"vwell1", "pref", "vmp1", "fp0", "gp0"} <= nets
    assert not {"tp", "vctrl", "vdd", "vss", "w=8"} & nets


def test_slow_nets_take_only_the_charging_nets():
    print("slow nets: the core's wells, coupling nodes and bank nodes, the source's gate line, the dividers' nets, the centre tap")
    nets = loop.slow_nets(NETLIST)
    assert nets[0] == "ct"
    assert set(nets) == {"ct", "d4p", "d4n", "d2p", "d2n", "xcore.vwell1", "xcore.pref", "xcore.vmp1", "xcore.fp0",
                         "xcore.gp0", "xsource.gate", "xsource.middle", "xsource.line1", "xdiv4.hm", "xdiv4.nb",
                         "xdiv2.ss", "xdiv2.nb"}


def test_slow_nets_of_a_netlist_without_the_core_fail():
    print("slow nets: a netlist without vco_core must fail")
    with pytest.raises(spice.SimulationError):
        loop.slow_nets(NETLIST.replace("vco_core", "other_cell"))


def test_slow_conditions_follow_each_nets_quadratic():
    print("settled start: a net's means at three VCTRL levels, read between and beyond them")
    settled = {"vctrl": [0.85, 0.58, 1.12], "start": [0.06, 0.06, 0.06], "tp": [0.57] * 3, "tn": [0.57] * 3,
               "nodes": {"ct": [0.60, 0.60, 0.60], "xcore.vwell1": [0.5 + 0.1 * v ** 2 for v in (0.85, 0.58, 1.12)]}}
    found = loop.slow_conditions(settled, 1.0)
    assert found["ct"] == pytest.approx(0.60, abs=1e-9)
    assert found["xcore.vwell1"] == pytest.approx(0.6, abs=1e-9)
    assert (found["tp"], found["tn"]) == (pytest.approx(0.63), pytest.approx(0.51))


def test_tank_frequency_counts_a_known_sine():
    print("settled oscillator: a 4.0123 GHz sine read between two moments")
    t = np.arange(0, 60e-9, 5e-12)
    differential = np.sin(2 * np.pi * 4.0123e9 * t + 0.3)
    assert loop.tank_frequency(t, differential, 20e-9, 44e-9) == pytest.approx(4.0123e9, rel=2e-6)
    with pytest.raises(spice.SimulationError):
        loop.tank_frequency(t, differential, 58e-9, 59e-9)


def test_deck_starts_the_oscillator_from_the_settled_nets(monkeypatch):
    print("loop deck: the settled nets set below pll_top, and the tank either side of the centre tap")
    monkeypatch.setattr(loop.spice, "header", lambda: "* corner header")
    state = {"code": 10, "icp": 3, "vctrl": 1.0, "slow": {"ct": 0.62, "xcore.vwell1": 1.234567, "tp": 0.67, "tn": 0.57}}
    text = loop.deck("free_x", "top.sp", 1.8, state, 50e-9, 5e-12, 10e-9, 1e-9, None, "v(div)")
    assert ".ic v(xpll.xcore.vwell1)=1.234567" in text
    assert ".ic v(xpll.tp)=0.670000" in text and ".ic v(xpll.tn)=0.570000" in text
    plain = loop.deck("free_y", "top.sp", 1.8, {k: v for k, v in state.items() if k != "slow"}, 50e-9, 5e-12,
                      10e-9, 1e-9, None, "v(div)")
    assert ".ic v(xpll.tp)=0.65 v(xpll.tn)=0.55" in plain
    assert "xcore" not in plain


def test_slow_conditions_offset_the_coupled_nets_with_the_tank():
    print("settled start: a net coupled to TP starts its share of the tank's start above its mean, one on TN below")
    settled = {"vctrl": [0.58, 0.85, 1.12], "start": [0.04, 0.05, 0.06], "tp": [0.57] * 3, "tn": [0.56] * 3,
               "nodes": {"xcore.vmp1": [0.9, 0.9, 0.9], "xcore.vmn1": [0.9, 0.9, 0.9], "xcore.vwell1": [0.9] * 3},
               "follow": {"xcore.vmp1": [0.4, 0.5, 0.6], "xcore.vmn1": [0.5, 0.5, 0.5], "xcore.vwell1": [0.0] * 3}}
    found = loop.slow_conditions(settled, 0.85)
    assert found["xcore.vmp1"] == pytest.approx(0.9 + 0.5 * 0.05)
    assert found["xcore.vmn1"] == pytest.approx(0.9 - 0.5 * 0.05)
    assert found["xcore.vwell1"] == pytest.approx(0.9)
    assert (found["tp"], found["tn"]) == (pytest.approx(0.62), pytest.approx(0.51))
    share, start = 0.5 + 0.1 * 0.15 / 0.27, 0.05 + 0.01 * 0.15 / 0.27
    assert loop.slow_conditions(settled, 1.0)["xcore.vmp1"] == pytest.approx(0.9 + share * start)


def test_tank_start_gives_the_coil_its_peak_current():
    print("tank start: 2 ohm halves, 3 mA from CT and 30 mA of differential peak give 60 mV")
    t = np.arange(0, 50e-9, 5e-12)
    wave = 30e-3 * np.sin(2 * np.pi * 4e9 * t)
    itop, ibot = -3e-3 + wave, 3e-3 + wave
    assert loop.tank_start(t, itop, ibot, 10e-9, 40e-9, 0.600, 0.594, 0.594) == pytest.approx(0.060, rel=3e-3)
    with pytest.raises(spice.SimulationError):
        loop.tank_start(t, -itop, -ibot, 10e-9, 40e-9, 0.600, 0.594, 0.594)
    with pytest.raises(spice.SimulationError):
        loop.tank_start(t, itop, ibot, 49.9e-9, 50e-9, 0.600, 0.594, 0.594)


def test_tank_side_of_the_coupled_nets():
    print("settled start: coupling nodes and plates by their side of the tank; wells and gates on neither")
    assert [loop.tank_side(n) for n in ("xcore.vmp3", "xcore.vtgn1", "xcore.vtfp2", "xcore.fn0")] == ["p", "n", "p", "n"]
    assert [loop.tank_side(n) for n in ("xcore.vwell5", "xcore.vtf", "ct", "xsource.gate", "xcore.pref")] == [None] * 5


def test_shifted_moves_a_settled_level_along_the_search():
    print("lock state: one settled level at 1.0 V moved to 1.02 V by the search's quadratic of each net")
    search = {"vctrl": [0.58, 0.85, 1.12], "tp": [0.5, 0.5, 0.5], "tn": [0.5, 0.5, 0.5],
              "nodes": {"xcore.vgate": [0.58, 0.85, 1.12], "xcore.vwell1": [0.90, 0.91, 0.92]}}
    lock = {"vctrl": [1.0], "tp": [0.51], "tn": [0.49], "start": [0.06], "follow": {"xcore.vgate": [0.0]},
            "nodes": {"xcore.vgate": [0.999], "xcore.vwell1": [0.93]}}
    moved = loop.shifted(lock, search, 1.02)
    assert moved["vctrl"] == [1.02]
    assert moved["nodes"]["xcore.vgate"][0] == pytest.approx(1.019)
    assert moved["nodes"]["xcore.vwell1"][0] == pytest.approx(0.93 + 0.02 * 0.01 / 0.27)
    assert moved["tp"][0] == pytest.approx(0.51)
    found = loop.slow_conditions(moved, 1.02)
    assert found["xcore.vgate"] == pytest.approx(1.019)
    assert (found["tp"], found["tn"]) == (pytest.approx(0.57), pytest.approx(0.43))
    with pytest.raises(spice.SimulationError):
        loop.slow_conditions(moved, 1.0)
