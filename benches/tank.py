"""Tank resonances over the bank codes"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from osc_measure import centred_code, loaded_q, pair_devices, resonance, worst  # noqa: E402

CODES = range(16)
WINDOW = (0.4, 1.3)
TRK_CODES = 128
TRK_MID = 64
TRK_SET = (0, TRK_MID, TRK_CODES - 1)
TARGET = 4.0e9
Q_VCTRL = 0.85
C3_FREQUENCY = 1e8
SWEEPS = {"diff": (2.5e9, 6.5e9, 401), "cm": (5e9, 14e9, 451)}
COIL_HALF = 0.60e-9
COIL_K = 0.40


def coil_parameters():
    """Coil parameters of the ratio sweep's variant (COIL_K set), or none for the product's coil.

    Each half is retuned with the coupling so that the differential inductance stays 1.68 nH.
    """
    text = os.environ.get("COIL_K", "")
    if not text:
        return ""
    k = float(text)
    if not 0.1 <= k <= 0.7:
        raise ValueError(f"COIL_K {k} is outside 0.1 to 0.7")
    half = COIL_HALF * (1 + COIL_K) / (1 + k)
    spice.log(f"tank: coil variant with k = {k:.4g} and {half * 1e9:.4f} nH a half")
    return f" k={k:.6g} lhalf={half:.6g}"


def tracking(code=TRK_MID, bypass=False):
    """VTRK at a tracking code, behind the tracking DAC's filter, or its 2 kohm bypass with BYPASS."""
    if not 0 <= code < TRK_CODES:
        raise ValueError(f"tracking code {code} is outside 0 to {TRK_CODES - 1}")
    return f"""
* tracking input at code {code}, behind the tracking DAC's {"bypass" if bypass else "filter"}
vtrk vtrkset 0 {{vdd*{code}/{TRK_CODES}}}
rtrk vtrkset vtrk {"2k" if bypass else "20meg"}
ctrk vtrk 0 2p
"""


def fixture(vctrl, code, bypass=True, coil=None, trk=TRK_MID, probe=False, trk_bypass=False):
    """Tank, core, source, bias and the product's loads, with VCTRL, bank and tracking codes set.

    VCTRL is a level or a source's value text. COIL, a dict of the coil's itop and ibot, gives its
    currents for a transient with uic. PROBE puts a 0 V source, vibp, in the tail reference line
    between the bias and the source. TRK_BYPASS drives VTRK through the tracking DAC's bypass.
    """
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4))
    currents = "".join(f" {name}={coil[name]:.9g}" for name in ("itop", "ibot")) if coil else ""
    currents += coil_parameters()
    return f"""
* supplies and enables
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* oscillator
xcoil tp tn ct coil{currents}
xcore tp tn vcore vtrk b0 b1 b2 b3 en {"en" if bypass else "0"} vdd 0 vco_core
vctlprobe vctrl vcore 0
{"vibp ibpsrc ibp 0" if probe else ""}
xsource ctsource {"ibpsrc" if probe else "ibp"} en {"en" if bypass else "0"} vdd 0 vco_source
vprobe ctsource ct 0

* Start every operating point near the real one, because the solver can settle on a false one
.nodeset v(tp)=0.7 v(tn)=0.7 v(ct)=0.7

* control voltage behind the filter's last section
vctl vset 0 {vctrl}
rctl vset vctrl 8k
cctl vctrl 0 0.4p

* bank code
{bits}
{tracking(trk, trk_bypass)}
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


def pair():
    """Cross-coupled devices of vco_core in the netlist that signoff hands the bench."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set to a readable file")
    devices = pair_devices(Path(path).read_text())
    sides = [sum(side == port for _, _, side in devices) for port in ("tp", "tn")]
    spice.log(f"osc: pair of {sides[0]} devices driving TP and {sides[1]} driving TN in vco_core")
    return devices


def startup_deck(code, vctrl, devices):
    """Operating point, gm of every pair device and differential admittance, written to ac.txt."""
    probes = "\n".join(f"let gm{k} = @m.xcore.{probe}[gm]\nprint gm{k}" for k, (_, probe, _) in enumerate(devices))
    return f"""oscillator start-up at code {code} and VCTRL {vctrl} V
{spice.header()}
{fixture(vctrl, code)}
* differential drive, one ampere
ixp 0 tp dc 0 ac 1
ixn 0 tn dc 0 ac 1 180

.control
set wr_singlescale
op
{probes}
let icore = i(vprobe)
let vct = v(ct)
print icore vct
ac lin 401 2.5e9 6.5e9
let vre = real(v(tp) - v(tn))
let vim = imag(v(tp) - v(tn))
wrdata ac.txt vre vim
.endc
.end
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


def sweep_lines(code=None):
    """Control lines of the differential and common-mode sweeps, written to diff.txt and cm.txt.

    With a CODE, the files are diff_CODE.txt and cm_CODE.txt.
    """
    suffix = "" if code is None else f"_{code}"
    lines = []
    for mode, (start, stop, points) in SWEEPS.items():
        sign = "-" if mode == "diff" else "+"
        lines.append(f"alter @ixn[acphase] = {180 if mode == 'diff' else 0}")
        lines.append(f"ac lin {points} {start:g} {stop:g}")
        lines.append(f"let vre = real(v(tp) {sign} v(tn))")
        lines.append(f"let vim = imag(v(tp) {sign} v(tn))")
        lines.append(f"wrdata {mode}{suffix}.txt vre vim")
    return lines


def resonances(folder, code=None):
    """Differential and common-mode resonance of one run of the sweeps, at CODE if they were stepped."""
    suffix = "" if code is None else f"_{code}"

    # the summed voltage of the common-mode drive is twice the node voltage for two amperes
    return (resonance(*admittance(folder / f"diff{suffix}.txt", 1.0)),
            resonance(*admittance(folder / f"cm{suffix}.txt", 4.0)))


def deck(vctrl, trk, vdd):
    """Differential and common-mode drive at every bank code, at one control voltage and tracking code."""
    def step(code):
        lines = sweep_lines(code)

        lines.extend(centre_tap_lines(code))

        # load on the control pin, at a frequency inside the loop's band
        lines.append("alter @ixp[acmag] = 0")
        lines.append("alter @ixn[acmag] = 0")
        lines.append("alter @vctl[acmag] = 1")
        lines.append("ac lin 1 1e6 1e6")
        lines.append(f"let cvctrl_{code} = imag(i(vctlprobe) / v(vcore)) / (2 * pi * 1e6)")
        lines.append(f"print cvctrl_{code}")

        # restore the drive for the next code's sweeps
        lines.append("alter @ixp[acmag] = 1")
        lines.append("alter @ixn[acmag] = 1")
        lines.append("alter @vctl[acmag] = 0")
        return lines

    return f"""tank at every bank code, VCTRL {vctrl} V and tracking code {trk}
{spice.header()}
{fixture(vctrl, CODES[0], trk=trk)}
{driven(step, vdd)}"""


def centre_tap_lines(code):
    """Control lines that print c3_CODE, the capacitance vco_source presents at CT through vprobe.

    The deck must drive CT, and vprobe must run from the source's pin to the tank's CT node.
    """
    return [f"ac lin 1 {C3_FREQUENCY:g} {C3_FREQUENCY:g}",
            f"let c3_{code} = imag(-i(vprobe) / v(ct)) / (2 * pi * {C3_FREQUENCY:g})",
            f"print c3_{code}"]


def bank(code, vdd):
    """Control lines that set the four bank-bit sources to CODE, in volts."""
    return [f"alter @vb{bit}[dc] = {vdd * ((code >> bit) & 1):.15g}" for bit in range(4)]


def driven(step, vdd):
    """Drive of one ampere into each tank side, then for every bank code its operating point and STEP's lines.

    STEP gives the control lines of one code. The deck's netlist must hold the sources vb0 to vb3.
    """
    lines = []
    for code in CODES:
        lines.append(f"* bank code {code}")
        lines.extend(bank(code, vdd))
        lines.append("op")
        lines.append(f"let vct_{code} = v(ct)")
        lines.append(f"print vct_{code}")
        lines.extend(step(code))
    control = "\n".join(lines)
    return f"""* drive, one ampere into each side
ixp 0 tp dc 0 ac 1
ixn 0 tn dc 0 ac 1 180

.control
set wr_singlescale
{control}
.endc
.end
"""


def admittance(path, scale):
    """Admittance from the written response to one ampere a side."""
    frequency, (real, imaginary) = spice.read_wrdata(path, 2)
    return frequency, scale / (real + 1j * imaginary)


def quality(folder, code, devices):
    """Loaded Q of the differential tank at CODE and mid-window, from the admittance and the pair's gm."""
    run_folder = folder / f"q_{code}"
    text = spice.run(startup_deck(code, Q_VCTRL, devices), "tank", run_folder)
    found = spice.figures(text)
    gm = sum(spice.need(found, *(f"gm{k}" for k in range(len(devices))))) / 2
    frequency, (real, imaginary) = spice.read_wrdata(run_folder / "ac.txt", 2)
    return loaded_q(frequency, 1.0 / (real + 1j * imaginary), gm)


def sweep(folder, bench, make_deck, vdd):
    """Every bank code at both window ends and each code of TRK_SET, the codes stepped inside one run a pair.

    Yields the tracking code, VCTRL, bank code, run folder and printed figures of each code, after
    checking that the centre tap lies between 0.2 V and VDD. The figures of code N end in _N.
    """
    for trk in TRK_SET:
        for vctrl in WINDOW:
            spice.log(f"{bench}: 16 codes at VCTRL {vctrl} V, tracking code {trk}")
            run_folder = folder / f"{bench}_{vctrl:.1f}_{trk}".replace(".", "p")
            found = spice.figures(spice.run(make_deck(vctrl, trk, vdd), bench, run_folder))
            for code in CODES:
                (vct,) = spice.need(found, f"vct_{code}")
                if not 0.2 < vct < vdd:
                    raise spice.SimulationError(f"code {code} at {vctrl} V, tracking code {trk}: centre tap at "
                                                f"{vct:.3g} V, the operating point is false")
                yield trk, vctrl, code, run_folder, found


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = spice.workdir()
    devices = pair()
    ratios = []
    pin_loads = []
    c3_values = []
    ends = {}
    for trk, vctrl, code, run_folder, found in sweep(folder, "tank", deck, vdd):
        load, c3 = spice.need(found, f"cvctrl_{code}", f"c3_{code}")
        pin_loads.append(load)
        c3_values.append(c3)
        fd, fc = resonances(run_folder, code)
        ratios.append(fc / fd)
        ends.setdefault((trk, vctrl), []).append(fd)
        spice.log(f"  code {code:2d}: differential {fd / 1e9:.3f} GHz, common mode {fc / 1e9:.3f} GHz, "
                  f"ratio {fc / fd:.3f}, centre tap {found[f'vct_{code}']:.3f} V, C3 {c3 * 1e12:.2f} pF")
    low, _ = worst(ratios, lowest=True)
    high, _ = worst(ratios, lowest=False)

    # loaded Q in the band that centres 4 GHz at mid-code
    lock = centred_code(ends[(TRK_MID, WINDOW[0])], ends[(TRK_MID, WINDOW[1])], TARGET)
    q = quality(folder, lock, devices)
    spice.log(f"tank: loaded Q {q:.2f} at code {lock} and {Q_VCTRL} V")

    print(f"ratio_min = {low:.4f}")
    print(f"ratio_max = {high:.4f}")
    print(f"vctrl_load_ff = {max(pin_loads) * 1e15:.1f}")
    print(f"c3_min_pf = {min(c3_values) * 1e12:.2f}")
    print(f"q_loaded = {q:.3f}")
    print(f"q_code = {lock}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"tank: {error}")
        sys.exit(1)
