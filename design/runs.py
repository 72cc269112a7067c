import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import ossel  # noqa: E402
from ossel.leads import LEAD_INCLUDE, check_lead_file  # noqa: E402
from ossel.ports import IF_FREQUENCY, LO_DBM, PORT_OHMS, RF_DBM  # noqa: E402

BUILD = ROOT / "build" / "design"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LEAVES = ["ossel_gate_line", "ossel_drain_line", "ossel_if_filter", "ossel_cell_end", "ossel_cell_inner"]
WORKERS = 6


def prepare():
    BUILD.mkdir(parents=True, exist_ok=True)
    init = (KIT / ".spiceinit").read_text() + "set num_threads=1\n"
    (BUILD / ".spiceinit").write_text(init)


def header():
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option method=gear reltol=1e-4",
        ".temp 27",
    ])


def leaves(replace=None):
    replace = replace or {}
    text = [replace.get(name) or (ROOT / "circuit" / f"{name}.spice").read_text() for name in LEAVES]
    return "\n".join(text)


def fixed_bias(volts):
    # design runs hold the gate line's bias at a set value in place of ossel_bias
    return f".subckt ossel_bias VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB\nvbias VB VSS dc {volts}\n.ends\n"


def cell(name, fingers, gate_total_ff, drain_total_ff):
    """A cell of the given width, padded to the same node totals as the committed ones."""
    width = 2 * fingers
    gate_pad = max(6.0, gate_total_ff - 3 - 1.35 * width)
    drain_pad = max(6.0, drain_total_ff - 2 - 0.8 * width)
    side = lambda farads: math.sqrt(farads / 1.5)
    return "\n".join([
        f".subckt {name} G D VSS",
        f"xm D G VSS VSS sg13_lv_nmos w={width}u l=0.13u ng={fingers}",
        f"xpg G VSS cap_cmim w={side(gate_pad):.2f}u l={side(gate_pad):.2f}u",
        f"xpd D VSS cap_cmim w={side(drain_pad):.2f}u l={side(drain_pad):.2f}u",
        "xwg G VSS cparasitic c=3f",
        "xwd D VSS cparasitic c=2f",
        f".ends {name}",
    ])


def mixer_deck(title, body_params, analysis, saves, bias=0.62, replace=None, coil=None):
    mixer = (ROOT / "circuit" / "ossel_mixer.spice").read_text().replace(".include ossel_coil.spice\n", "")
    core = "".join(line for line in (ROOT / "circuit" / "ossel_core.spice").read_text().splitlines(True)
                   if not line.startswith(".include"))
    mixer = mixer.replace(".include ossel_core.spice\n", core)
    mixer = mixer.replace(LEAD_INCLUDE + "\n", f".include {check_lead_file(ROOT)}\n")
    coil = coil or (ROOT / "circuit" / "ossel_coil.spice").read_text()
    ports = (ROOT / "bench" / "mixer_ports.inc").read_text()
    return "\n".join([f"* {title}", header(), leaves(replace), fixed_bias(bias), coil, mixer,
                      body_params, ports, saves, ".control", analysis, ".endc", ".end", ""])


def run(name, deck):
    (BUILD / f"{name}.sp").write_text(deck)
    with open(BUILD / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=BUILD, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(BUILD)})
    text = (BUILD / f"{name}.log").read_text()
    if done.returncode != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed on {name}; see {BUILD / (name + '.log')}")
    return name


def transient_figures(name, rf_ghz):
    plot = ossel.read_plot(BUILD / name)
    time = plot["time"]
    start, stop = ossel.last_periods(time, 2)
    if_amplitude = ossel.tone_amplitude(time, plot["v(if)"], IF_FREQUENCY, start, stop)
    voltage = ossel.tone_amplitude(time, plot["v(rf)"], rf_ghz * 1e9, start, stop)
    current = -ossel.tone_amplitude(time, plot["i(vrf)"], rf_ghz * 1e9, start, stop)
    leak = ossel.tone_amplitude(time, plot["v(rf)"], rf_ghz * 1e9 - IF_FREQUENCY, start, stop)
    loss = RF_DBM - ossel.power_dbm(if_amplitude, PORT_OHMS)
    s11 = 20 * np.log10(abs(voltage - PORT_OHMS * current) / abs(voltage + PORT_OHMS * current))
    isolation = LO_DBM - ossel.power_dbm(leak, PORT_OHMS)
    return loss, s11, isolation


def transient(name, rf_ghz, bias=0.62, replace=None, coil=None):
    params = f".param code=8 frf={rf_ghz}g flo={rf_ghz - IF_FREQUENCY / 1e9:g}g prf={RF_DBM:g} plo={LO_DBM:g}"
    deck = mixer_deck(name, params, f"tran 0.5p 10n 0 1p\nwrite {name}", ".save v(if) v(rf) i(vrf)", bias, replace, coil)
    return transient_figures(run(name, deck), rf_ghz)


def widths():
    print("cell width sweep at tt, RF 18 GHz, LO 17 GHz at 4 dBm, code pins unused, gate bias held")
    print("end fingers, inner fingers, bias V, CL dB, S11 dB, LO-RF isolation dB")
    cases = [(end, inner, bias) for end in (8, 12, 16) for inner in (20, 30, 40, 50) for bias in (0.55, 0.62, 0.7)]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {}
        for end, inner, bias in cases:
            replace = {"ossel_cell_end": cell("ossel_cell_end", end, 124, 31.5),
                       "ossel_cell_inner": cell("ossel_cell_inner", inner, 189, 129)}
            jobs[(end, inner, bias)] = pool.submit(transient, f"width_{end}_{inner}_{bias}", 18, bias, replace)
        for (end, inner, bias), job in jobs.items():
            loss, s11, isolation = job.result()
            print(f"{end:3d} {inner:3d} {bias:.2f} {loss:6.2f} {s11:6.1f} {isolation:6.1f}")


def lines(bias):
    print(f"passive lines at tt, LO off, gate bias {bias} V: |V(node)| over the incident wave, dB")
    print("GHz, g1..g4, d1..d4")
    names = [f"g{k}" for k in range(1, 5)] + [f"d{k}" for k in range(1, 5)]
    cases = list(range(6, 31, 3))

    def one(ghz):
        made = []
        for port in ("rf", "lo"):
            name = f"lines_{bias}_{ghz}_{port}"
            params = f".param code=8 frf={ghz}g flo={ghz}g prf=-300 plo=-300"
            analysis = f"ac lin 1 {ghz}g {ghz}g\nwrite {name}"
            deck = mixer_deck(name, params, analysis, ".save " + " ".join(f"v(xdut.{node})" for node in names), bias)
            # the driven port's 50 ohm source has an AC open-circuit voltage of 2, so its incident wave is 1
            deck = deck.replace(f"v{port} {port}s 0 dc 0 sin(", f"v{port} {port}s 0 dc 0 ac 2 sin(")
            made.append(run(name, deck))
        return made

    with ThreadPoolExecutor(WORKERS) as pool:
        done = dict(zip(cases, pool.map(one, cases)))
    for ghz in cases:
        rf_plot, lo_plot = (ossel.read_plot(BUILD / name) for name in done[ghz])
        gates = [20 * np.log10(abs(rf_plot[f"v(xdut.{node})"][0])) for node in names[:4]]
        drains = [20 * np.log10(abs(lo_plot[f"v(xdut.{node})"][0])) for node in names[4:]]
        print(f"{ghz:3d} " + " ".join(f"{value:6.2f}" for value in gates + drains))


def coils():
    print("coil models at tt, RF 30 GHz, LO 29 GHz: CL, S11, isolation")
    series_only = "\n".join([
        ".subckt ossel_coil A B l=1n f=0",
        "lcoil A MID {l}",
        "rseries MID B {6.2832*max(f, 1e9)*l/10}",
        ".ends ossel_coil",
    ])
    with ThreadPoolExecutor(2) as pool:
        own = pool.submit(transient, "coil_parallel", 30)
        plain = pool.submit(transient, "coil_series", 30, coil=series_only)
        for label, job in (("parallel at F, series at 1 GHz", own), ("series only, Q = 10 at F", plain)):
            loss, s11, isolation = job.result()
            print(f"{label}: {loss:.2f} {s11:.1f} {isolation:.1f}")


def sections():
    """HPin sized by hand-coded ABCD matrices: Q = 10 shunt coil, caps at +-10 %, 50 ohm each side."""
    from scipy.optimize import minimize

    band = np.linspace(5e9, 29e9, 49)

    def insertion_loss(series_in, shunt, series_out, frequency):
        omega = 2 * np.pi * frequency
        coil = 1 / (1 / (1j * omega * shunt) + 1 / (10 * omega * shunt))
        loss = []
        for k, w in enumerate(omega):
            first = np.array([[1, 1 / (1j * w * series_in)], [0, 1]])
            middle = np.array([[1, 0], [1 / coil[k], 1]])
            last = np.array([[1, 1 / (1j * w * series_out)], [0, 1]])
            (a, b), (c, d) = first @ middle @ last
            loss.append(-20 * np.log10(abs(2 / (a + b / PORT_OHMS + c * PORT_OHMS + d))))
        return np.array(loss)

    def impedance_at_if(series_in, shunt, series_out):
        omega = 2 * np.pi * IF_FREQUENCY
        coil = 1j * omega * shunt + omega * shunt / 10
        source = 1 / (1j * omega * series_in) + PORT_OHMS
        return abs(1 / (1j * omega * series_out) + 1 / (1 / coil + 1 / source))

    def cost(x):
        series_in, shunt, series_out = x[0] * 1e-12, x[1] * 1e-9, x[2] * 1e-12
        worst = max(insertion_loss(series_in * k, shunt, series_out * k, band).max() for k in (0.9, 1.0, 1.1))
        return worst + max(0.0, 300 - impedance_at_if(series_in * 1.1, shunt, series_out * 1.1))

    best = minimize(cost, [0.62, 1.78, 0.51], method="Nelder-Mead")
    print("HPin and HPterm: series C, shunt L, series C with the worst LO loss over cap corners")
    print(f"optimum {best.x[0]:.3f} pF, {best.x[1]:.3f} nH, {best.x[2]:.3f} pF: worst {best.fun:.2f} dB")
    drawn = (0.547e-12, 1.83e-9, 0.459e-12)
    for k, corner in ((0.9, "bcs"), (1.0, "typ"), (1.1, "wcs")):
        loss = insertion_loss(drawn[0] * k, drawn[1], drawn[2] * k, band)
        print(f"drawn at cap {corner}: LO loss {loss.min():.2f} to {loss.max():.2f} dB from 5 to 29 GHz, "
              f"{impedance_at_if(drawn[0] * k, drawn[1], drawn[2] * k):.0f} ohm into the section at 1 GHz")


def junctions():
    print("junction areas of the committed cells at an operating point (gate 0.62 V, drain 0 V)")
    lines = [header(), leaves(), "vg g 0 dc 0.62", "vd d 0 dc 0", "x1 g d 0 ossel_cell_end", "x2 g d 0 ossel_cell_inner",
             ".control", "op"]
    for cell in ("x1", "x2"):
        device = f"@n.{cell}.xm.nsg13_lv_nmos"
        lines.append(f"print {device}[ad] {device}[as] {device}[cjd] {device}[cjs]")
    deck = "\n".join(["* junctions", *lines, ".endc", ".end", ""])
    run("junctions", deck)
    for line in (BUILD / "junctions.log").read_text().split("\n"):
        if line.startswith("@n."):
            print(line)


STEPS = {"sections": sections, "junctions": junctions, "widths": widths,
         "lines": lambda: [lines(0.0), lines(0.62)], "coils": coils}

# python3 design/runs.py [STEP ...] from the project's root, every step by default
if __name__ == "__main__":
    prepare()
    for step in sys.argv[1:] or list(STEPS):
        STEPS[step]()
        print()
