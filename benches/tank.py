"""Tank resonances over the bank codes"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from osc_measure import resonance, worst  # noqa: E402

CODES = range(16)
WINDOW = (0.4, 1.3)
TRK_CODES = 128
TRK_MID = 64
SWEEPS = {"diff": (2.5e9, 6.5e9, 401), "cm": (5e9, 14e9, 451)}


def tracking(code=TRK_MID):
    """VTRK at a tracking code, behind the tracking DAC's filter."""
    if not 0 <= code < TRK_CODES:
        raise ValueError(f"tracking code {code} is outside 0 to {TRK_CODES - 1}")
    return f"""
* tracking input at code {code}, behind the tracking DAC's filter
vtrk vtrkset 0 {{vdd*{code + 0.5}/{TRK_CODES}}}
rtrk vtrkset vtrk 20meg
ctrk vtrk 0 2p
"""


def fixture(vctrl, code, bypass=True, coil=None, trk=TRK_MID):
    """Tank, core, source, bias and the product's loads, with VCTRL and bank code set.

    COIL, a dict of the coil's itop and ibot, gives its currents for a transient with uic.
    """
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))
    currents = "".join(f" {name}={coil[name]:.9g}" for name in ("itop", "ibot")) if coil else ""
    return f"""
* supplies and enables
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* oscillator
xcoil tp tn ct coil{currents}
xcore tp tn vcore vtrk b0 b1 b2 b3 en vdd 0 vco_core
vctlprobe vctrl vcore 0
xsource ctsource ibp en {"en" if bypass else "0"} vdd 0 vco_source
vprobe ctsource ct 0

* Start every operating point near the real one, because the solver can settle on a false one
.nodeset v(tp)=0.7 v(tn)=0.7 v(ct)=0.7

* control voltage behind the filter's last section
vctl vset 0 {vctrl}
rctl vset vctrl 8k
cctl vctrl 0 0.4p

* bank code
{bits}
{tracking(trk)}
{loads()}
"""


def loads():
    """Divider and buffer inputs, their wires and the bias block."""
    return """
* estimated wires to the divider and buffer, 150 um of met4 a side
rwdp tp wdp 1.5
rwdn tn wdn 1.5
cwdp wdp 0 12f
cwdn wdn 0 12f
rwbp tp wbp 1.5
rwbn tn wbn 1.5
cwbp wbp 0 12f
cwbn wbn 0 12f

* divider chain, the second stage loaded by the converter's input
xdiv4 wdp wdn d4p d4n ibdiv4 en vdd 0 cml_div2_4g
xdiv2 d4p d4n d2p d2n ibdiv2 en vdd 0 cml_div2_2g
cd2p d2p 0 10f
cd2n d2n 0 10f

* output buffer into the spine
xbuf wbp wbn outp outn ibout en vdd 0 outbuf
xspine outp outn 0 spine_load

* bias, with the outputs of absent blocks sunk to ground
xbias en ibp ibdiv4 ibdiv2 ibc2c ibout ibcp ibdac vdd 0 bias
rc2c ibc2c 0 20k
rcp ibcp 0 20k
rdac ibdac 0 20k
"""


def kicked_transient(title, vctrl, code, nodes, step, length, start=0.0, output="run.txt"):
    """Free-running transient of the fixture from a start-up kick, NODES written to OUTPUT from START.

    NODES "all" writes every vector, each under its name.
    """
    saved = "all" if nodes == "all" else " ".join(f"v({node})" for node in nodes)
    names = "set wr_vecnames\n" if nodes == "all" else ""
    return f"""{title}
{spice.header()}
{fixture(vctrl, code)}
* start-up kick
ikick 0 tp pulse(0 1m 50p 20p 20p 60p 1)

.options method=trap klu
.control
set wr_singlescale
{names}save {saved}
tran {step:g} {length:g} {start:g} {step:g}
wrdata {output} {saved}
.endc
.end
"""


def sweep_lines():
    """Control lines of the differential and common-mode sweeps, written to diff.txt and cm.txt."""
    lines = []
    for mode, (start, stop, points) in SWEEPS.items():
        sign = "-" if mode == "diff" else "+"
        lines.append(f"alter @ixn[acphase] = {180 if mode == 'diff' else 0}")
        lines.append(f"ac lin {points} {start:g} {stop:g}")
        lines.append(f"let vre = real(v(tp) {sign} v(tn))")
        lines.append(f"let vim = imag(v(tp) {sign} v(tn))")
        lines.append(f"wrdata {mode}.txt vre vim")
    return lines


def resonances(folder):
    """Differential and common-mode resonance of one run of the sweeps."""
    # the summed voltage of the common-mode drive is twice the node voltage for two amperes
    return resonance(*admittance(folder / "diff.txt", 1.0)), resonance(*admittance(folder / "cm.txt", 4.0))


def deck(code, vctrl):
    """Differential and common-mode drive at one code and control voltage."""
    lines = sweep_lines()

    # load on the control pin, at a frequency inside the loop's band
    lines.append("alter @ixp[acmag] = 0")
    lines.append("alter @ixn[acmag] = 0")
    lines.append("alter @vctl[acmag] = 1")
    lines.append("ac lin 1 1e6 1e6")
    lines.append("let cvctrl = imag(i(vctlprobe) / v(vcore)) / (2 * pi * 1e6)")
    lines.append("print cvctrl")
    return f"""tank at code {code} and VCTRL {vctrl} V
{spice.header()}
{fixture(vctrl, code)}
{driven(lines)}"""


def driven(lines):
    """Drive of one ampere into each tank side, then the operating point and the control LINES."""
    control = "\n".join(lines)
    return f"""* drive, one ampere into each side
ixp 0 tp dc 0 ac 1
ixn 0 tn dc 0 ac 1 180

.control
set wr_singlescale
op
let vct = v(ct)
print vct
{control}
.endc
.end
"""


def admittance(path, scale):
    """Admittance from the written response to one ampere a side."""
    frequency, (real, imaginary) = spice.read_wrdata(path, 2)
    return frequency, scale / (real + 1j * imaginary)


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = spice.workdir()
    ratios = []
    pin_loads = []
    for vctrl in WINDOW:
        spice.log(f"tank: 16 codes at VCTRL {vctrl} V")
        for code in CODES:
            run_folder = folder / f"tank_{code}_{vctrl:.1f}".replace(".", "p")
            text = spice.run(deck(code, vctrl), "tank", run_folder)
            vct, load = spice.need(spice.figures(text), "vct", "cvctrl")
            pin_loads.append(load)
            if not 0.2 < vct < vdd:
                raise spice.SimulationError(f"code {code} at {vctrl} V: centre tap at {vct:.3g} V, the operating point is false")

            fd, fc = resonances(run_folder)
            ratios.append(fc / fd)
            spice.log(f"  code {code:2d}: differential {fd / 1e9:.3f} GHz, common mode {fc / 1e9:.3f} GHz, "
                      f"ratio {fc / fd:.3f}, centre tap {vct:.3f} V")
    low, _ = worst(ratios, lowest=True)
    high, _ = worst(ratios, lowest=False)
    print(f"ratio_min = {low:.4f}")
    print(f"ratio_max = {high:.4f}")
    print(f"vctrl_load_ff = {max(pin_loads) * 1e15:.1f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"tank: {error}")
        sys.exit(1)
