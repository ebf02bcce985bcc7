"""Divider chain bench"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches import div_measure as dm  # noqa: E402

NOMINAL = 4.0e9
AMPLITUDE = float(os.environ.get("DIV_AMPLITUDE", "0.5"))
FREQUENCY = float(os.environ.get("DIV_FREQUENCY", "4.0e9"))
SWEEP_AMPLITUDE = 0.4
SWEEP = ([0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9] + [f * 1e9 for f in np.arange(3.5, 7.01, 0.25)]
         + [f * 1e9 for f in np.arange(7.5, 10.01, 0.5)])
JOBS = int(os.environ.get("DIV_JOBS", "1"))

CHAIN = """Divider chain at {frequency:.4g} Hz
{header}
.option method=trap klu
.param amp={amplitude}

* Supplies and 20 uA bias legs
vdd vdd 0 {{vdd}}
vdd4 vdd4 0 {{vdd}}
vdd2 vdd2 0 {{vdd}}
vddc vddc 0 {{vdd}}
vdd8 vdd8 0 {{vdd}}
ib4 vdd ibn4 20u
ib2 vdd ibn2 20u
ibc vdd ibnc 20u
ven en 0 {{vdd}}
vrs rstn 0 {{vdd}}

* Tank-level drive behind 100 ohm a side
vsp sp 0 sin(0.6 {{amp}} {frequency})
vsn sn 0 sin(0.6 {{-amp}} {frequency})
rsp sp inp 100
rsn sn inn 100

* Chain with wire estimates
xd4 inp inn q4p q4n ibn4 en vdd4 0 cml_div2_4g
xd2 q4p q4n q2p q2n ibn2 en vdd2 0 cml_div2_2g
xc q2p q2n ck ibnc en vddc 0 cml2cmos
xd8 ck rstn div vdd8 0 div8
cw4p q4p 0 5f
cw4n q4n 0 5f
cw2p q2p 0 5f
cw2n q2n 0 5f
cwck ck 0 5f
cload div 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop:.4g} 0 5p
wrdata wave.txt v(inp)-v(inn) v(q4p)-v(q4n) v(q2p)-v(q2n) v(ck) v(div) i(vdd4) i(vdd2) i(vddc) i(vdd8)
.endc
.end
"""

INPUT = """Input capacitance seen by the tank
{header}

* Supplies and bias
vdd vdd 0 {{vdd}}
ib4 vdd ibn4 20u
ib2 vdd ibn2 20u
ibc vdd ibnc 20u
ibo vdd ibno 20u
ven en 0 {{vdd}}
vrs rstn 0 {{vdd}}

* Differential test signal at the tank level
vsp inp 0 dc 0.6 ac 1
vsn inn 0 dc 0.6 ac -1
vdp inp dp 0
vdn inn dn 0
vop inp op 0
von inn on 0

* Divider and buffer with their loads
xd4 dp dn q4p q4n ibn4 en vdd 0 cml_div2_4g
xd2 q4p q4n q2p q2n ibn2 en vdd 0 cml_div2_2g
xc q2p q2n ck ibnc en vdd 0 cml2cmos
xd8 ck rstn div vdd 0 div8
xo op on outp outn ibno en vdd 0 outbuf
xs outp outn 0 spine_load

.control
set num_threads=1
ac lin 1 4e9 4e9
let cin_div4g_ff = 1e15*imag(i(vdp)/v(inp))/(2*pi*4e9)
let cin_outbuf_ff = 1e15*imag(i(vop)/v(inp))/(2*pi*4e9)
let cin_tank_ff = cin_div4g_ff + cin_outbuf_ff
print cin_div4g_ff cin_outbuf_ff cin_tank_ff
.endc
.end
"""


def chain(frequency, amplitude, name, stop):
    """Run the chain once and return its waveforms."""
    folder = spice.workdir() / name
    deck = CHAIN.format(header=spice.header(), frequency=frequency, amplitude=amplitude, stop=stop)
    spice.run(deck, "chain", folder)
    t, columns = spice.read_wrdata(folder / "wave.txt", 9)
    return t, columns


def judge(frequency, t, columns, vdd, settle):
    """Whether each stage divides right, given a right input."""
    _, d4, d2, ck, div = columns[:5]
    half = vdd / 2
    first = dm.divides(t, d4, 2 / frequency, 0.0, settle, cycles=8)
    second = first and dm.divides(t, d2, 4 / frequency, 0.0, settle, cycles=4)
    converter = second and dm.divides(t, ck, 4 / frequency, half, settle, cycles=4)
    last = converter and dm.divides(t, div, 32 / frequency, half, settle, cycles=2)
    return first, second, converter, last


def nominal(vdd):
    """Figures of the chain at 4.0 GHz."""
    spice.log(f"chain at {FREQUENCY / 1e9:.2f} GHz, {AMPLITUDE} V peak a side")
    settle = 10e-9
    t, columns = chain(FREQUENCY, AMPLITUDE, "nominal", settle + 4 * 32 / FREQUENCY + 1e-9)
    vin, d4, d2, ck, div = columns[:5]
    half = vdd / 2
    working = judge(FREQUENCY, t, columns, vdd, settle)
    if not all(working):
        raise spice.SimulationError(f"chain fails at {FREQUENCY / 1e9:.2f} GHz, stages working: {working}")

    # Average over whole output periods
    edges = dm.crossings(t, div, half, "rise", settle)
    window = (t >= edges[0]) & (t <= edges[-1])
    currents = [-np.trapezoid(c[window], t[window]) / (edges[-1] - edges[0]) for c in columns[5:]]

    delays = [dm.delay(t, vin, d4, start=settle),
              dm.delay(t, d4, d2, start=settle),
              dm.delay(t, d2, ck, 0.0, half, start=settle),
              dm.delay(t, ck, div, half, half, "rise", "rise", settle)]
    return {
        "div4g_current_ma": currents[0] * 1e3,
        "div2g_current_ma": currents[1] * 1e3,
        "c2c_current_ma": currents[2] * 1e3,
        "div8_current_ma": currents[3] * 1e3,
        "c2c_div8_current_ma": (currents[2] + currents[3]) * 1e3,
        "div4g_vpp_side": float(np.ptp(d4[t > settle])) / 2,
        "div2g_vpp_side": float(np.ptp(d2[t > settle])) / 2,
        "ck_duty": dm.duty(t, ck, half, settle),
        "div_duty": dm.duty(t, div, half, settle),
        "div4g_delay_ps": delays[0] * 1e12,
        "div2g_delay_ps": delays[1] * 1e12,
        "c2c_delay_ps": delays[2] * 1e12,
        "div8_delay_ps": delays[3] * 1e12,
        "chain_delay_ps": sum(delays) * 1e12,
    }


def capacitance():
    """Input capacitance a side that the tank sees."""
    spice.log("input capacitance at 4.0 GHz")
    text = spice.run(INPUT.format(header=spice.header()), "input", spice.workdir() / "input")
    found = spice.figures(text)
    return dict(zip(("cin_div4g_ff", "cin_outbuf_ff", "cin_tank_ff"),
                    spice.need(found, "cin_div4g_ff", "cin_outbuf_ff", "cin_tank_ff")))


def sweep(vdd):
    """Working input range of each stage."""
    settle = 10e-9

    def point(frequency):
        stop = settle + 3.5 * 32 / frequency
        t, columns = chain(frequency, SWEEP_AMPLITUDE, f"sweep_{frequency / 1e9:.2f}", stop)
        result = judge(frequency, t, columns, vdd, settle)
        spice.log(f"  {frequency / 1e9:5.2f} GHz: stages working {result}")
        return result

    spice.log(f"frequency sweep at {SWEEP_AMPLITUDE} V peak a side, {len(SWEEP)} points")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(point, SWEEP))
    frequencies = np.array(SWEEP)
    figures = {}
    # Count each stage at its own input frequency
    for index, (stage, ratio) in enumerate((("div4g", 1), ("div2g", 2), ("c2c", 4), ("div8", 4))):
        low, high = dm.working_range(frequencies, [r[index] for r in results], NOMINAL)
        figures[f"{stage}_fmin_ghz"] = low / ratio / 1e9
        figures[f"{stage}_fmax_ghz"] = high / ratio / 1e9
    low, high = dm.working_range(frequencies, [r[3] for r in results], NOMINAL)
    figures["chain_fmin_ghz"] = low / 1e9
    figures["chain_fmax_ghz"] = high / 1e9
    figures["sweep_low_ghz"] = min(SWEEP) / 1e9
    figures["sweep_high_ghz"] = max(SWEEP) / 1e9
    return figures


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    spice.log(f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, vdd {vdd}")
    figures = {}
    figures.update(nominal(vdd))
    figures.update(capacitance())
    if os.environ.get("DIV_SWEEP", "1") != "0":
        figures.update(sweep(vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"div_chain: {error}")
        sys.exit(1)
