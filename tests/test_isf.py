"""Known answers for the ISF phase-noise estimate"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import isf  # noqa: E402
import pn  # noqa: E402

FREQUENCY = 4.0e9
OFFSET = 1e6


def uniform(points=64):
    return 2 * np.pi * np.arange(points) / points


def kicked_sine(steps, kicks, tau=None, slow=0.0, length=None, step=1e-12, amplitude=0.6):
    """Sine whose phase jumps by STEPS at KICKS; a share SLOW of each step arrives with time constant TAU."""
    length = length or kicks[-1] + 2e-9
    time = np.arange(0, length, step)
    excess = np.zeros_like(time)
    for size, moment in zip(steps, kicks):
        after = time > moment
        settled = np.ones_like(time)
        if tau is not None:
            settled = 1 - slow * np.exp(-(time - moment) / tau)
        excess += np.where(after, size * settled, 0.0)
    reference = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    kicked = amplitude * np.sin(2 * np.pi * FREQUENCY * time + excess)
    return time, reference, kicked


# phase-noise sums

def test_sinusoidal_isf_with_white_noise_gives_the_closed_form():
    print("sum: ISF sin(x), white 1e-22 A^2/Hz, q_max 2 pC")
    q_max, psd = 2e-12, 1e-22
    h = np.sin(uniform()) / q_max
    white, flicker = isf.source_terms(h ** 2 * psd, np.zeros(64))
    expected = (1 / np.sqrt(2)) ** 2 * psd / (2 * q_max ** 2 * (2 * np.pi * OFFSET) ** 2)
    assert isf.phase_noise(white, flicker, OFFSET, OFFSET) == pytest.approx(expected, rel=1e-9)
    assert isf.decibels(expected) == pytest.approx(-128.00, abs=0.01)


def test_isf_of_a_tank_matches_leeson():
    print("sum: noiseless tank with ISF sin(x) against the Leeson form with F = 1")
    temperature, resistance, capacitance, amplitude = 300.0, 400.0, 1e-12, 1.0
    omega = 1 / np.sqrt(1e-9 * capacitance)
    quality = omega * resistance * capacitance
    h = np.sin(uniform()) / (capacitance * amplitude)
    white, _ = isf.source_terms(h ** 2 * 4 * isf.BOLTZMANN * temperature / resistance, np.zeros(64))
    estimate = isf.phase_noise(white, 0.0, OFFSET, OFFSET)
    check = isf.leeson(temperature, 1.0, amplitude, resistance, quality, omega / (2 * np.pi), OFFSET)
    assert estimate == pytest.approx(check, rel=1e-9)


def test_flicker_corner_follows_the_mean_over_the_rms():
    print("sum: ISF 0.3 + sin(x), equal flicker and white at 1 MHz")
    x = uniform()
    h = 0.3 + np.sin(x)
    amplitude = np.ones_like(x)
    terms = {"pair": isf.source_terms(h ** 2, h * amplitude)}
    corner = isf.flicker_corner(terms, 1e6)
    assert corner == pytest.approx(1e6 * 0.09 / 0.59, rel=1e-9)


def test_flicker_adds_at_the_offset():
    print("sum: white and flicker terms equal at the offset double the noise")
    alone = isf.phase_noise(1.0, 0.0, OFFSET, OFFSET)
    both = isf.phase_noise(1.0, 1.0, OFFSET, OFFSET)
    assert both == pytest.approx(2 * alone)
    assert isf.phase_noise(1.0, 1.0, 10 * OFFSET, OFFSET) == pytest.approx(1.1 * alone / 100)


@pytest.mark.parametrize("order", [("pair", "tail"), ("tail", "pair")])
def test_total_and_dominant_do_not_depend_on_order(order):
    print(f"sum: sources in the order {order}")
    values = {"pair": (4.0, 0.0), "tail": (1.0, 0.0)}
    terms = {name: values[name] for name in order}
    each, total = isf.total(terms, ("pair", "tail"), OFFSET, OFFSET)
    assert total == pytest.approx(5.0 / (2 * np.pi * OFFSET) ** 2 / 2)
    assert isf.dominant(each)[0] == "pair"


def test_resistor_across_the_tank_adds_both_nodes():
    print("weights: a resistor across TP and TN with h_tn = -h_tp")
    power = isf.weighted_power(2.0, -2.0, 1.0, 1.0, 0.0)
    assert power == pytest.approx(16.0)
    assert isf.weighted_power(2.0, 2.0, 1.0, 1.0, 0.0) == pytest.approx(0.0)


def test_signed_amplitude_keeps_each_node_sign():
    print("weights: one node, both nodes in phase, both in opposition")
    assert isf.signed_amplitude(3.0, 5.0, 4.0, 0.0, 4.0) == pytest.approx(6.0)
    assert isf.signed_amplitude(3.0, 5.0, 1.0, 1.0, 4.0) == pytest.approx(8.0)
    assert isf.signed_amplitude(3.0, 5.0, 1.0, 1.0, 0.0) == pytest.approx(-2.0)
    assert isf.signed_amplitude(3.0, -5.0, 0.0, 4.0, 4.0) == pytest.approx(-10.0)


# extraction

def test_synthetic_kicks_give_back_the_isf_with_its_sign():
    print("extraction: 16 kicks of known size on a 4 GHz sine")
    period = 1 / FREQUENCY
    kicks = 2e-9 + np.arange(16) * 1.5e-9 + np.arange(16) / 16 * period
    truth = 2e-3 * np.cos(2 * np.pi * np.arange(16) / 16) - 0.5e-3
    time, reference, kicked = kicked_sine(truth, kicks)
    times, phases = isf.excess_phase(time, reference, time, kicked, FREQUENCY)
    steps, tau, residual = isf.kick_steps(times, phases, kicks, 0.2e-9)
    assert tau is None
    assert steps == pytest.approx(truth, abs=2e-6)
    at = isf.kick_phases(time, reference, kicks)
    assert at == pytest.approx(2 * np.pi * np.arange(16) / 16, abs=1e-3)
    h = isf.sensitivity(steps, 5e-15)
    assert h[0] > 0 and h[8] < 0


def test_kicks_with_a_slow_tail_settle_to_the_whole_step():
    print("extraction: steps half arriving with a 2 ns tail, spaced 3 ns")
    kicks = 2e-9 + np.arange(8) * 3e-9
    truth = 1e-3 * np.array([1.0, -2.0, 0.5, 1.5, -1.0, 2.0, -0.5, 0.8])
    time, reference, kicked = kicked_sine(truth, kicks, tau=2e-9, slow=0.5, length=kicks[-1] + 8e-9)
    times, phases = isf.excess_phase(time, reference, time, kicked, FREQUENCY)
    taus = tuple(np.geomspace(0.5e-9, 8e-9, 13))
    steps, tau, _ = isf.kick_steps(times, phases, kicks, 0.3e-9, taus)
    assert tau == pytest.approx(2e-9, rel=1e-6)
    assert steps == pytest.approx(truth, abs=5e-6)


def test_a_late_kick_is_read_as_a_lag():
    print("extraction: crossings 0.1 ps late read as negative phase")
    time = np.arange(0, 3e-9, 1e-12)
    reference = np.sin(2 * np.pi * FREQUENCY * time)
    kicked = np.sin(2 * np.pi * FREQUENCY * (time - 0.1e-12))
    _, phases = isf.excess_phase(time, reference, time, kicked, FREQUENCY)
    assert phases == pytest.approx(-2 * np.pi * FREQUENCY * 0.1e-12, rel=1e-3)


def test_periodic_interpolation_wraps():
    print("extraction: interpolation across 2 pi")
    value = isf.periodic([0.5, 3.0, 6.0], [1.0, 2.0, 3.0], 2 * np.pi + 0.2)
    share = (0.2 + 2 * np.pi - 6.0) / (0.5 + 2 * np.pi - 6.0)
    assert value == pytest.approx(3.0 + share * (1.0 - 3.0))


# bad inputs

def test_waveform_without_crossings_raises():
    print("bad input: flat waveform")
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.full_like(time, 0.3)
    with pytest.raises(isf.IsfError):
        isf.excess_phase(time, flat, time, flat, FREQUENCY)


def test_negative_psd_raises():
    print("bad input: negative noise power")
    with pytest.raises(isf.IsfError):
        isf.weighted_power(1.0, 1.0, -1e-22, 1e-22, 1e-22)
    with pytest.raises(isf.IsfError):
        isf.source_terms([1.0, -1.0], [0.0, 0.0])


def test_missing_source_raises():
    print("bad input: tail source missing from the sum")
    with pytest.raises(isf.IsfError):
        isf.total({"pair": (1.0, 0.0)}, ("pair", "tail"), OFFSET, OFFSET)


def test_kick_without_crossings_after_it_raises():
    print("bad input: kick at the end of the record")
    time, reference, kicked = kicked_sine([1e-3], [2e-9], length=2.1e-9)
    times, phases = isf.excess_phase(time, reference, time, kicked, FREQUENCY)
    with pytest.raises(isf.IsfError):
        isf.kick_steps(times, phases, [2.05e-9], 0.2e-9)


def test_non_finite_step_raises():
    print("bad input: NaN step")
    with pytest.raises(isf.IsfError):
        isf.sensitivity([1e-3, np.nan], 5e-15)


# noise listings

LISTING = """frequency = 4.000000e+09
onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8 = 2.0e-11
onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.id = 1.9e-11
onoise.m.xcore.xpairp.msky130_fd_pr__nfet_01v8.1overf = 3.0e-12
onoise_r.xcoil.rtop = 8.0e-12
onoise_r.xcoil.rtop_1overf = 0.0e+00
onoise_r.xcoil.rtop_thermal = 8.0e-12
onoise_rctl = 1.0e-20
onoise_spectrum = 2.2e-11
"""


def test_listing_is_read_per_device(tmp_path):
    print("listing: one MOS, one resistor, one bench resistor")
    path = tmp_path / "noise.txt"
    path.write_text(LISTING)
    found = pn.contributions(path)
    assert found["m.xcore.xpairp.msky130_fd_pr__nfet_01v8"] == (2.0e-11, 3.0e-12)
    assert found["r.xcoil.rtop"] == (8.0e-12, 0.0)
    core = pn.core_groups(SCHEMATIC_CORE)
    assert pn.group("m.xcore.xpairp.msky130_fd_pr__nfet_01v8", core) == "pair"
    assert pn.group("r.xcoil.rtop", core) == "coil"
    assert pn.group("m.xsource.xsource.msky130_fd_pr__pfet_01v8", core) == "tail"
    assert pn.group("r.xcore.xriso.rbody", core) == "other"
    assert pn.group("rctl", core) is None


# a few cards of vco_core as drawn in the schematic, and the same devices renamed and split into
# fingers as an extraction writes them
SCHEMATIC_CORE = """.subckt vco_core TP TN VCTRL B0 B1 B2 B3 EN VDD VSS
xpairp TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
xpairn TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80
xcfixgp TP VSS sky130_fd_pr__cap_mim_m3_1 w=14.63 l=14.63
xinvn0 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
xswgp0 gp0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 nf=1
xswf0 fp0 bb0 fn0 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1
xrgp0 gp0 B0 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xriso VCTRL vgate VSS sky130_fd_pr__res_high_po w=0.35 l=5.5
xvarp1 vwp1 vgate vwp1 vwp1 sky130_fd_pr__pfet_01v8_lvt w=16.6 l=0.5 nf=4
.ends vco_core
"""
EXTRACTED_CORE = """.subckt vco_core TP TN VCTRL B0 B1 B2 B3 EN VDD VSS
X0 TN TP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 VSS TP TN VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 VSS TN TP VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 gp0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10.2 l=0.15
X5 fp0 bb0 fn0 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15
X6 gp0 B0 VSS sky130_fd_pr__res_high_po_0p35 l=20
X7 VCTRL vgate VSS sky130_fd_pr__res_high_po_0p35 l=5.5
X8 vwp1 vgate vwp1 vwp1 sky130_fd_pr__pfet_01v8_lvt w=4.15 l=0.5
X9 TP VSS sky130_fd_pr__cap_mim_m3_1 l=14.63 w=14.63
Cw0 TP TN 5.5e-14
Cw1 TP gp0 2.4e-15
.ends
"""


def test_core_groups_follow_the_nets_not_the_names():
    print("core groups: the schematic's and the extracted core's devices fall in the same groups")
    schematic = pn.core_groups(SCHEMATIC_CORE)
    extracted = pn.core_groups(EXTRACTED_CORE)
    assert schematic["xpairp"] == schematic["xpairn"] == "pair"
    assert {schematic[name] for name in ("xinvn0", "xswgp0", "xswf0", "xrgp0")} == {"bank"}
    assert schematic["xriso"] == schematic["xvarp1"] == schematic["xcfixgp"] == "other"
    assert [extracted[f"x{k}"] for k in range(10)] == ["pair"] * 3 + ["bank"] * 4 + ["other"] * 3
    assert pn.group("m.xcore.x2.msky130_fd_pr__nfet_01v8", extracted) == "pair"
    assert pn.group("r.xcore.x6.rsky130_fd_pr__res_high_po_0p35", extracted) == "bank"


def test_a_core_device_missing_from_the_netlist_fails():
    print("core groups: a listed core device that the netlist does not hold must fail")
    with pytest.raises(Exception):
        pn.group("m.xcore.x99.msky130_fd_pr__nfet_01v8", pn.core_groups(EXTRACTED_CORE))


def test_garbled_or_missing_listing_raises(tmp_path):
    print("listing: garbled and missing files")
    path = tmp_path / "noise.txt"
    path.write_text("onoise.m.xcore.xpairp = not a number\n")
    with pytest.raises(Exception):
        pn.contributions(path)
    with pytest.raises(Exception):
        pn.contributions(tmp_path / "absent.txt")


# kick timing from the restarted reference run

def sine_run(frequency, length, step=1e-12, phase=0.3):
    time = np.arange(0, length, step)
    return time, 0.6 * np.sin(2 * np.pi * frequency * time + phase)


def test_kicks_spread_over_the_span_on_the_reference():
    time, value = sine_run(FREQUENCY * 0.998, pn.LENGTH)
    kicks = pn.place_kicks(time, value)
    phases = np.sort(np.mod(isf.kick_phases(time, value, pn.all_kicks(kicks)), 2 * np.pi))
    assert phases.size == 2 * pn.KICKS
    # SPAN cycles cover the cycle once and its first quarter twice, so no gap is wider than one spacing
    assert pn.largest_gap(time, value, kicks) <= pn.SPAN * 2 * np.pi / (2 * pn.KICKS) * 1.05
    assert pn.largest_gap(time, value, kicks) < pn.MAX_GAP


def test_reference_too_short_for_the_kicks_fails():
    time, value = sine_run(FREQUENCY, pn.LENGTH - 2 * pn.TAIL)
    with pytest.raises(isf.IsfError):
        pn.place_kicks(time, value)


def test_bunched_kicks_show_a_wide_gap():
    time, value = sine_run(FREQUENCY, pn.LENGTH)
    moments = pn.RESTART + np.arange(2 * pn.KICKS // pn.KICK_RUNS) * pn.SPACING
    kicks = {"tp": moments[0::2], "tn": moments[1::2]}
    assert pn.largest_gap(time, value, kicks) > pn.MAX_GAP


def test_kicks_split_into_runs_that_each_cover_the_cycle():
    print("pn: the 32 kicks go into two runs of 16, each over the whole cycle and inside the run")
    time, value = sine_run(FREQUENCY, pn.LENGTH)
    rising, _ = isf.edges(time, value)
    runs = pn.kicks_at_edges(rising)
    assert len(runs) == pn.KICK_RUNS
    assert sum(run[node].size for run in runs for node in ("tp", "tn")) == 2 * pn.KICKS
    for run in runs:
        moments = pn.all_kicks(run)
        assert moments.size == 2 * pn.KICKS // pn.KICK_RUNS
        assert moments.min() >= pn.RESTART and moments.max() <= pn.LENGTH - pn.TAIL
        # TP and TN alternate half a share apart, so one run's widest gap is a share and a half
        assert pn.largest_gap(time, value, run) == pytest.approx(1.5 * 2 * np.pi / pn.KICKS, rel=0.05)
    assert pn.largest_gap(time, value, runs) == pytest.approx(2 * np.pi / (2 * pn.KICKS), rel=0.05)


def test_node_sensitivity_needs_a_run_for_each_set_of_kicks():
    time, value = sine_run(FREQUENCY, pn.LENGTH)
    rising, _ = isf.edges(time, value)
    runs = pn.kicks_at_edges(rising)
    with pytest.raises(isf.IsfError):
        pn.node_sensitivity((time, value), [(time, value)], FREQUENCY, runs)


# settled state that starts the reference and kicked runs

SNAPSHOT = """ time tp tn ct xcore.vgate l.xcoil.ltop#branch l.xcoil.lbot#branch vdd#branch
 5.9995e-08 0.10 1.10 0.55 0.75 -2.0e-03 1.0e-03 -9.0e-03
 6.0000e-08 0.12 1.08 0.56 0.76 -2.5e-03 1.5e-03 -9.1e-03
"""


def test_snapshot_reads_the_last_time_point(tmp_path):
    path = tmp_path / "snap.txt"
    path.write_text(SNAPSHOT)
    found = pn.read_snapshot(path)
    assert found["time"] == pytest.approx(60e-9)
    assert found["nodes"] == {"tp": 0.12, "tn": 1.08, "ct": 0.56, "xcore.vgate": 0.76}
    assert found["coil"] == {"itop": -2.5e-3, "ibot": 1.5e-3}


def test_restart_sets_every_node(tmp_path):
    path = tmp_path / "snap.txt"
    path.write_text(SNAPSHOT)
    lines = pn.restart_lines(pn.read_snapshot(path)).splitlines()
    assert ".ic v(tp)=0.12" in lines and ".ic v(xcore.vgate)=0.76" in lines
    assert len(lines) == 4 and not any("#" in line for line in lines)


@pytest.mark.parametrize("text", [
    "",
    " time tp tn ct l.xcoil.ltop#branch\n 6e-08 0.1 1.1 0.5 1e-3\n",
    " time tp tn l.xcoil.ltop#branch l.xcoil.lbot#branch\n 6e-08 0.1 1.1 1e-3 1e-3\n",
    " time tp tn ct l.xcoil.ltop#branch l.xcoil.lbot#branch\n 6e-08 0.1 1.1 0.5 1e-3\n",
    " time tp tn ct l.xcoil.ltop#branch l.xcoil.lbot#branch\n 6e-08 0.1 abc 0.5 1e-3 1e-3\n",
    " time tp tn ct l.xcoil.ltop#branch l.xcoil.lbot#branch\n 6e-08 0.1 nan 0.5 1e-3 1e-3\n",
])
def test_snapshot_garbled_or_incomplete_fails(tmp_path, text):
    path = tmp_path / "snap.txt"
    path.write_text(text)
    with pytest.raises(pn.spice.SimulationError):
        pn.read_snapshot(path)


def test_snapshot_missing_fails(tmp_path):
    with pytest.raises(pn.spice.SimulationError):
        pn.read_snapshot(tmp_path / "absent.txt")


def test_restarted_deck_keeps_the_fixture_and_drops_the_start_kick(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    path = tmp_path / "snap.txt"
    path.write_text(SNAPSHOT)
    deck = pn.transient_deck(10, 0.76, pn.read_snapshot(path))
    assert "xcoil tp tn ct coil itop=-0.0025 ibot=0.0015" in deck and "\nxcoil tp tn ct coil\n" not in deck
    assert "ikick" not in deck and " uic" in deck and ".ic v(ct)=0.56" in deck
