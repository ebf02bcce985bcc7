"""Known answers for the tank resonance measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
import tank  # noqa: E402
from osc_measure import MeasureError, conductance_at, resonance, startup_gain  # noqa: E402


def parallel_tank(frequency, inductance, capacitance, conductance):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_resonance_of_a_parallel_tank():
    print("resonance: 1.68 nH with 0.94 pF")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    expected = 1 / (2 * np.pi * np.sqrt(1.68e-9 * 0.9425e-12))
    assert resonance(frequency, admittance) == pytest.approx(expected, rel=1e-3)


def test_resonance_skips_a_series_pole():
    print("resonance: a series resonance below the parallel one is not taken")
    frequency = np.linspace(1e9, 14e9, 1301)
    omega = 2 * np.pi * frequency
    series = 1 / (1j * omega * 0.18e-9 + 1 / (1j * omega * 20e-12))
    admittance = series + 1j * omega * 2.4e-12 + 1e-3
    found = resonance(frequency, admittance)

    # find the parallel resonance by a dense search of the same admittance
    dense = np.linspace(1e9, 14e9, 200001)
    omega = 2 * np.pi * dense
    susceptance = (1 / (1j * omega * 0.18e-9 + 1 / (1j * omega * 20e-12)) + 1j * omega * 2.4e-12).imag
    upward = dense[1:][(susceptance[:-1] < 0) & (susceptance[1:] >= 0)]
    assert upward.size == 1
    assert found == pytest.approx(upward[0], rel=2e-3)
    assert found > 5e9


def test_ratio_of_two_known_tanks():
    print("resonance: common mode at twice the differential")
    frequency = np.linspace(2.5e9, 14e9, 2301)
    differential = resonance(frequency, parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2e-3))
    common = resonance(frequency, parallel_tank(frequency, 1.68e-9, 0.9425e-12 / 4, 2e-3))
    assert common / differential == pytest.approx(2.0, rel=2e-3)


def test_resonance_is_unchanged_by_a_positive_scale():
    print("resonance: scaling the admittance keeps the crossing")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    assert resonance(frequency, 4 * admittance) == pytest.approx(resonance(frequency, admittance))


def test_resonance_needs_an_upward_crossing():
    print("resonance: a pure capacitor must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    with pytest.raises(MeasureError):
        resonance(frequency, 1j * 2 * np.pi * frequency * 1e-12)


def test_resonance_sign_matters():
    print("resonance: a downward crossing alone must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    with pytest.raises(MeasureError):
        resonance(frequency, np.conj(admittance))


def test_resonance_rejects_garbled_input():
    print("resonance: short, mismatched, NaN and unsorted inputs must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    with pytest.raises(MeasureError):
        resonance(frequency[:1], admittance[:1])
    with pytest.raises(MeasureError):
        resonance(frequency, admittance[:-1])
    broken = admittance.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        resonance(frequency, broken)
    with pytest.raises(MeasureError):
        resonance(frequency[::-1], admittance)


def test_conductance_at_resonance():
    print("conductance: 2.4 mS tank")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    assert conductance_at(frequency, admittance, 4e9) == pytest.approx(2.4e-3)
    with pytest.raises(MeasureError):
        conductance_at(frequency, admittance, 7e9)


def test_startup_gain_of_a_known_pair():
    print("start-up gain: 27 mS pair on a 230 ohm tank")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    gm = 27e-3
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 1 / 230 - gm / 2)
    assert startup_gain(frequency, admittance, gm) == pytest.approx(3.105, rel=1e-3)


def test_startup_gain_rejects_bad_transconductance():
    print("start-up gain: zero, negative and NaN gm must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, -5e-3)
    for gm in (0.0, -27e-3, float("nan")):
        with pytest.raises(MeasureError):
            startup_gain(frequency, admittance, gm)
    with pytest.raises(MeasureError):
        startup_gain(frequency, admittance, 4e-3)


def control(deck):
    """Lines of the deck's control block."""
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def replay(lines):
    """Walk the control lines; the bank-bit volts at each op and the drive at each sweep."""
    state = {"vb0": 0.0, "vb1": 0.0, "vb2": 0.0, "vb3": 0.0,
             "ixp[acmag]": 1.0, "ixn[acmag]": 1.0, "ixn[acphase]": 180.0, "vctl[acmag]": 0.0}
    ops, sweeps = [], []
    for line in lines:
        words = line.split()
        if words[:1] == ["alter"]:
            name = words[1].lstrip("@").replace("[dc]", "")
            assert name in state, line
            state[name] = float(words[3])
        elif words == ["op"]:
            ops.append(tuple(state[f"vb{bit}"] for bit in range(4)))
        elif words[:2] == ["ac", "lin"]:
            sweeps.append((int(words[2]), state["ixp[acmag]"], state["ixn[acmag]"], state["ixn[acphase]"],
                           state["vctl[acmag]"]))
    return ops, sweeps


def test_tank_deck_steps_every_bank_code(bench_files):
    print("tank deck: 16 codes in one run, each with its bit volts, files and figures")
    deck = tank.deck(0.4, 64, 1.8)
    lines = control(deck)
    ops, sweeps = replay(lines)
    assert ops == [tuple(1.8 * ((code >> bit) & 1) for bit in range(4)) for code in range(16)]
    assert [line for line in deck.splitlines() if line.startswith("vb")] == [f"vb{bit} b{bit} 0 {{vdd*0}}"
                                                                             for bit in range(4)]
    assert "alter @vb0[dc] = 1.8" in lines and "alter @vb3[dc] = 0" in lines

    # both sweeps at full drive in the right phase, then the pin load with the drive off
    assert sweeps == [(401, 1.0, 1.0, 180.0, 0.0), (451, 1.0, 1.0, 0.0, 0.0), (1, 1.0, 1.0, 0.0, 0.0),
                      (1, 0.0, 0.0, 0.0, 1.0)] * 16

    for code in range(16):
        for line in (f"wrdata diff_{code}.txt vre vim", f"wrdata cm_{code}.txt vre vim",
                     f"print vct_{code}", f"print cvctrl_{code}", f"print c3_{code}"):
            assert lines.count(line) == 1, line
    assert "wrdata diff.txt vre vim" not in lines


def test_tank_deck_follows_the_supply(bench_files):
    print("tank deck: a 1.62 V corner sets the high bits to 1.62 V")
    ops, _ = replay(control(tank.deck(1.3, 0, 1.62)))
    assert ops[5] == (1.62, 0.0, 1.62, 0.0)
    assert ops[15] == (1.62,) * 4


def test_one_code_sweep_lines_keep_their_files():
    print("sweep lines: without a code the files stay diff.txt and cm.txt")
    assert [line for line in tank.sweep_lines() if line.startswith("wrdata")] == ["wrdata diff.txt vre vim",
                                                                                 "wrdata cm.txt vre vim"]


def fake_runs(monkeypatch, centre_tap):
    """Stand in for ngspice; each run prints vct_N for every code, CENTRE_TAP(code) volts."""
    decks = []

    def run(deck, name, folder=None):
        decks.append(deck)
        return "\n".join(f"vct_{code} = {centre_tap(code)}" for code in range(16)) + "\n"
    monkeypatch.setattr(spice, "run", run)
    return decks


def test_sweep_runs_once_a_pair(tmp_path, monkeypatch):
    print("sweep: six runs yield 96 codes in the old order")
    decks = fake_runs(monkeypatch, lambda code: 0.75)
    runs = list(tank.sweep(tmp_path, "tank", lambda vctrl, trk, vdd: f"{vctrl} {trk} {vdd}", 1.8))
    assert decks == [f"{vctrl} {trk} 1.8" for trk in tank.TRK_SET for vctrl in tank.WINDOW]
    expected = [(trk, vctrl, code) for trk in tank.TRK_SET for vctrl in tank.WINDOW for code in range(16)]
    assert [run[:3] for run in runs] == expected
    assert runs[0][3] == tmp_path / "tank_0p4_0"
    assert runs[-1][3] == tmp_path / "tank_1p3_127"


def test_sweep_fails_on_a_false_centre_tap(tmp_path, monkeypatch):
    print("sweep: a centre tap at 0.1 V on code 7 names the code, VCTRL and tracking code")
    fake_runs(monkeypatch, lambda code: 0.1 if code == 7 else 0.75)
    seen = []
    with pytest.raises(spice.SimulationError, match="code 7 at 0.4 V, tracking code 0"):
        for trk, vctrl, code, *_ in tank.sweep(tmp_path, "tank", lambda *_: "", 1.8):
            seen.append(code)
    assert seen == list(range(7))


def test_sweep_fails_on_a_missing_code(tmp_path, monkeypatch):
    print("sweep: a run without vct_15 fails")
    monkeypatch.setattr(spice, "run", lambda *_, **__: "\n".join(f"vct_{code} = 0.75" for code in range(15)))
    with pytest.raises(spice.SimulationError, match="vct_15"):
        list(tank.sweep(tmp_path, "tank", lambda *_: "", 1.8))


def test_resonances_need_the_code_files(tmp_path):
    print("resonances: a missing cm_3.txt fails")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    response = 1 / parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    np.savetxt(tmp_path / "diff_3.txt", np.column_stack([frequency, response.real, response.imag]))
    with pytest.raises(spice.SimulationError, match="cm_3.txt"):
        tank.resonances(tmp_path, 3)


def centre_tap_deck(capacitance, probe="vprobe ctsource ct 0"):
    return f"""centre-tap capacitance of a known source
{probe}
csource ctsource 0 {capacitance}
rsource ctsource 0 1meg
ccoil ct 0 1p
ixp 0 ct dc 0 ac 1
.control
{chr(10).join(tank.centre_tap_lines(5))}
.endc
.end
"""


def test_centre_tap_capacitance_of_a_known_source(tmp_path):
    print("centre tap: 40 pF behind the probe reads 40 pF, the tank's own 1 pF left out")
    found = spice.figures(spice.run(centre_tap_deck("40p"), "c3", tmp_path))
    assert spice.need(found, "c3_5")[0] == pytest.approx(40e-12, rel=1e-3)


def test_centre_tap_capacitance_sign_follows_the_probe(tmp_path):
    print("centre tap: a probe turned round reads -40 pF")
    found = spice.figures(spice.run(centre_tap_deck("40p", "vprobe ct ctsource 0"), "c3", tmp_path))
    assert spice.need(found, "c3_5")[0] == pytest.approx(-40e-12, rel=1e-3)


def test_coil_variant_keeps_the_differential_inductance(monkeypatch):
    print("coil variant: k = 0.30 retunes each half to 0.6462 nH")
    monkeypatch.delenv("COIL_K", raising=False)
    assert tank.coil_parameters() == ""
    monkeypatch.setenv("COIL_K", "0.30")
    text = tank.coil_parameters()
    values = dict(item.split("=") for item in text.split())
    assert float(values["k"]) == pytest.approx(0.30)
    assert float(values["lhalf"]) * 1.30 == pytest.approx(0.60e-9 * 1.40, rel=1e-6)
    assert "k=0.3 lhalf=" in tank.fixture(0.8, 3)


@pytest.mark.parametrize("text", ["0.05", "0.9", "k4", "nan"])
def test_coil_variant_rejects_a_bad_coupling(monkeypatch, text):
    print(f"coil variant: COIL_K {text} fails")
    monkeypatch.setenv("COIL_K", text)
    with pytest.raises(ValueError):
        tank.coil_parameters()
