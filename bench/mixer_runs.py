import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ossel import trim  # noqa: E402
from ossel.model import FIT_FREQUENCIES, fit_quadratic, model_card  # noqa: E402
from ossel.ports import IF_FREQUENCY, LO_DBM, PORT_OHMS, RF_DBM  # noqa: E402
from ossel.leads import LEAD_INCLUDE, LeadFileError, check_lead_file  # noqa: E402

KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODEL_OSDI = ROOT / "build" / "model" / "ossel_mixer.osdi"

CODES = tuple(range(16))
# the trim bench's 18 GHz fit: codes 0100, 1000 and 1100, four either side of the default
TRIM_FIT_CODES = (4, 8, 12)

RF_OPTIONS = ROOT / "bench" / "rf_options.inc"

_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|run simulation\(s\) aborted",
                         re.IGNORECASE)
_SINGULAR_LINE = re.compile(r"singular matrix", re.IGNORECASE)
_STEPPING_DONE = re.compile(r"^Note: (dynamic gmin|true gmin|source) stepping completed", re.IGNORECASE)
_FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class RunError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: this script is a command bench of signoff")
    return value


def run_folder():
    folder = Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise RunError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def show(name, value):
    """Print one figure as signoff reads it; a figure that is no number is an error, never printed."""
    value = float(value)
    if not np.isfinite(value):
        raise RunError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def show_cpu():
    """This bench run's CPU time with its ngspice processes', for the time that CI prints."""
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu_seconds = {used:.1f}", flush=True)


def mixer_top():
    """The mixer's top level (leads and coils around the core) without the schematic core, which the netlist replaces.

    A missing lead file, or one older than the core's GDS, raises RunError.
    """
    try:
        leads = check_lead_file(ROOT)
    except LeadFileError as error:
        raise RunError(str(error)) from None
    lines = []
    for line in (ROOT / "circuit" / "ossel_mixer.spice").read_text().splitlines():
        if line.strip().lower() == ".include ossel_core.spice":
            continue
        if line.strip().lower() == ".include ossel_coil.spice":
            line = f".include {ROOT / 'circuit' / 'ossel_coil.spice'}"
        if line.strip().lower() == LEAD_INCLUDE:
            line = f".include {leads}"
        lines.append(line)
    return "\n".join(lines)


def ports(code, frf, prf=RF_DBM, plo=LO_DBM):
    """bench/mixer_ports.inc at one code, frequency and drive; the corner's vdd comes from the header."""
    lines = [f".param code={int(code)} frf={frf:.6g} flo={frf - IF_FREQUENCY:.6g} prf={prf:.6g} plo={plo:.6g}"]
    for line in (ROOT / "bench" / "mixer_ports.inc").read_text().splitlines():
        if re.match(r"^\.param\s+vdd\s*=", line.strip(), re.IGNORECASE):
            continue
        lines.append(line)
    return "\n".join(lines)


def transistor_deck(title, body, control, rf=False):
    """A deck of the whole mixer on this run's netlist; rf: an RF transient, with the RF decks' tolerances."""
    return "\n".join([
        f"* {title}",
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        mixer_top(),
        body,
        RF_OPTIONS.read_text() if rf else "",
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def file_deck(path):
    """A deck file of bench/ on this run's netlist, as signoff would run it as a deck bench.

    The mixer's include becomes the corner's header, the extracted core and the mixer's top level;
    mixer_ports.inc takes the deck's .param line; any other include is read from bench/.
    """
    path = Path(path)
    lines, param = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".param"] and "code=" in line:
            param = dict(word.split("=", 1) for word in words[1:])
            continue
        if words[:1] == [".include"]:
            if words[1] == "../circuit/ossel_mixer.spice":
                lines += [f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}", mixer_top()]
            elif words[1] == "mixer_ports.inc":
                if param is None:
                    raise RunError(f"{path} includes mixer_ports.inc before its .param line")
                lines.append(ports(int(param["code"]), _number(param["frf"]), _number(param["prf"]),
                                   _number(param["plo"])))
            else:
                lines.append(f".include {path.parent / words[1]}")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def _number(text):
    """A SPICE number with an optional g, meg or k suffix, as the decks' .param lines write them."""
    for suffix, scale in (("meg", 1e6), ("g", 1e9), ("k", 1e3)):
        if text.lower().endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


def _spiceinit(osdi):
    text = (KIT_NGSPICE / ".spiceinit").read_text() if not osdi else ""
    text += "set num_threads=1\n"
    if osdi:
        if not MODEL_OSDI.is_file():
            raise RunError(f"{MODEL_OSDI} is missing: build the model first (make model)")
        text += f"osdi {MODEL_OSDI}\n"
    return text


def cores():
    return len(os.sched_getaffinity(0))


def simulators_running():
    """ngspice processes now running on the machine, this bench's and every other's."""
    # a process may end while it is read, so each one is read on its own; Path.glob over /proc
    # lets such an error through
    count = 0
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            if (Path("/proc") / name / "comm").read_text().strip() == "ngspice":
                count += 1
        except OSError:
            pass
    return count


class _Slots:
    """Starts an ngspice process only while the machine has a core to spare.

    signoff runs several bench runs side by side, so a fixed count of workers either idles cores or
    crowds them. A bench with no process of its own running may always start one, so it never waits
    on others forever.
    """

    def __init__(self):
        self.lock = threading.Lock()
        self.own = 0

    def start(self, command, **kw):
        while True:
            with self.lock:
                if self.own == 0 or simulators_running() < cores():
                    self.own += 1
                    try:
                        return subprocess.Popen(command, **kw)
                    except OSError:
                        self.own -= 1
                        raise
            time.sleep(0.5)

    def done(self):
        with self.lock:
            self.own -= 1


_SLOTS = _Slots()


def run(folder, deck, rawfiles=(), osdi=False, inputs=()):
    """Run one deck with ngspice in its own folder; return the log text.

    osdi: the deck uses the compiled behavioural model alone, with no kit models.
    inputs: files that the deck reads, linked into its folder under their own names.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in inputs:
        if not Path(path).is_file():
            raise RunError(f"{path}, an input of the run in {folder}, is missing")
        os.link(path, folder / Path(path).name)
    (folder / ".spiceinit").write_text(_spiceinit(osdi))
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = _SLOTS.start(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        stdout, stderr = proc.communicate()
    finally:
        _SLOTS.done()
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise RunError(f"ngspice exited with {proc.returncode} in {folder} (see run.log)")
    check_log(log, folder)
    for name in rawfiles:
        if not (folder / name).is_file():
            raise RunError(f"{folder} wrote no rawfile {name}")
    return log


def check_log(log, folder):
    """Raise RunError on an ngspice error, or on a singular matrix that no later stepping solved."""
    singular = None
    for line in log.splitlines():
        if _ERROR_LINE.search(line):
            raise RunError(f"ngspice reported '{line.strip()}' in {folder}")
        if _SINGULAR_LINE.search(line):
            singular = line.strip()
        elif _STEPPING_DONE.search(line.strip()):
            singular = None
    if singular:
        raise RunError(f"ngspice reported '{singular}' in {folder}, and no stepping solved it")


def run_all(jobs):
    """Run (function, args) jobs side by side, as many at once as there are cores to spare.

    The first failure is raised once all have ended.
    """
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        results, first_error = [], None
        for future in futures:
            try:
                results.append(future.result())
            except Exception as error:  # noqa: BLE001 - re-raised below
                first_error = first_error or error
                results.append(None)
    if first_error is not None:
        raise first_error
    return results


def wait_all(futures):
    """Wait for every future; the first failure is raised once all have ended."""
    first_error = None
    for future in futures:
        try:
            future.result()
        except Exception as error:  # noqa: BLE001 - re-raised below
            first_error = first_error or error
    if first_error is not None:
        raise first_error


def figures(log):
    """The `name = number` lines that a deck echoes, as a dict."""
    found = {}
    for line in log.splitlines():
        match = _FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def if_loss(path, prf=RF_DBM):
    """Conversion loss from a rawfile: RF available power less the IF tone's power in 50 ohm.

    The trim procedure's measurement (ossel.trim.loss_db): the last whole IF period, after checking
    that the period before agrees within 0.1 dB, so an IF still settling gives no figure. Transistor
    and model runs are read by the same code.
    """
    return trim.loss_db(Path(path), prf)


# transistor runs

def code_voltages(folder):
    """VB at each of the 16 codes from operating points of the whole mixer, RF and LO off.

    Each operating point runs in a fresh plot with the transient fallback off, and a code whose
    operating point failed gets no voltage (None), so it can never read as the previous code's.
    """
    body = "\n".join([
        ports(8, 18e9),
        ".csparam vdd={vdd}",
        ".save v(xdut.xcore.vb)",
    ])
    control = """optran 1 1 1 0 10u 0
let k = 0
while k < 16
  let v3 = floor(k/8)*vdd
  let v2 = (floor(k/4) - 2*floor(k/8))*vdd
  let v1 = (floor(k/2) - 2*floor(k/4))*vdd
  let v0 = (k - 2*floor(k/2))*vdd
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  set vbstr = "$&v(xdut.xcore.vb)"
  strcmp isempty "$vbstr" ""
  if $isempty = 0
    echo "operating point failed at code $&k"
  else
    let vk = v(xdut.xcore.vb)
    echo "vb_$&k = $&vk"
  end
  destroy all
  let k = k + 1
end"""
    log = run(folder, transistor_deck("code voltages of the whole mixer, RF and LO off", body, control))
    found = figures(log)
    return [found.get(f"vb_{k}") for k in CODES]


def rising_code_voltages(folder):
    """The 16 code voltages, printed; a bench that needs them all rising stops here otherwise."""
    voltages = code_voltages(folder)
    problem = check_rising(voltages)
    if problem:
        raise RunError(f"the code voltages do not rise strictly: {problem}")
    for k, value in enumerate(voltages):
        show(f"code{k}_vb_v", value)
    return voltages


def point_stop(frf):
    """The stop time of a transistor transient: the last two IF periods must agree at every bias of the axis.

    From 18 GHz up they agree within 0.07 dB at 6 ns; at 6 GHz near the low end of the axis they
    still differ by 0.12 dB then, so the lower frequencies run 7 ns (doc/model_note.rst).
    """
    return "6n" if frf >= 18e9 else "7n"


def max_step(flo):
    """An RF transient's largest time step: a sixtieth of the LO period, down to 0.5 ps steps, 1 to 2 ps.

    From 14 GHz of LO up that is 1 ps, where the truncation error already sets the step near it;
    below, the step is held well short of where it does (doc/design_note.rst, simulation
    tolerances). The decks' control blocks compute the same.
    """
    return min(2.0, max(1.0, np.floor(2e12 / (60 * flo)) / 2)) * 1e-12


def point_deck(frf, vb=None, code=8, prf=RF_DBM, plo=LO_DBM):
    """A transient of the whole mixer at one RF frequency and drive; VB forced at the core's VB net when given."""
    body = [ports(code, frf, prf, plo), ".save v(if)"]
    if vb is not None:
        # the bias generator's output is overridden by a DC force at the core's VB net
        body.append(f"vforce xdut.xcore.vb 0 dc {vb:.6f}")
    control = f"tran 0.5p {point_stop(frf)} 0 {max_step(frf - IF_FREQUENCY):.3g}\nwrite point"
    title = f"whole mixer, RF {frf / 1e9:g} GHz at {prf:g} dBm, " + (f"VB forced to {vb:.4f} V" if vb is not None
                                                                      else f"code {code}")
    return transistor_deck(title, "\n".join(body), control, rf=True)


def point_loss(folder, frf, vb=None, code=8, prf=RF_DBM, plo=LO_DBM):
    run(folder, point_deck(frf, vb, code, prf, plo), rawfiles=["point"])
    return if_loss(Path(folder) / "point", prf)


def check_rising(voltages):
    """The 16 code voltages rise strictly; a failed or flat code gives a message, else None."""
    for k, value in enumerate(voltages):
        if value is None:
            return f"code {k} has no voltage (its operating point failed)"
    for k in range(1, len(voltages)):
        if not voltages[k] > voltages[k - 1]:
            return f"code {k} ({voltages[k]:.4f} V) does not rise above code {k - 1} ({voltages[k - 1]:.4f} V)"
    return None


def fit_axis(voltages, points=5, beyond=0.1):
    """The fitted bias axis: from 100 mV below code 0000 to 100 mV above code 1111, equally spaced."""
    return np.linspace(voltages[0] - beyond, voltages[-1] + beyond, points)


# model runs

def model_deck(card, frf, vb, prf=RF_DBM, plo=LO_DBM, stop="2n"):
    """The behavioural model between the same 50 ohm ports, VB from a DC source."""
    arf = 2 * np.sqrt(2 * PORT_OHMS * 1e-3 * 10 ** (prf / 10))
    alo = 2 * np.sqrt(2 * PORT_OHMS * 1e-3 * 10 ** (plo / 10))
    return "\n".join([
        f"* model at RF {frf / 1e9:g} GHz, {prf:g} dBm, VB {vb:.5f} V",
        f"vrf rfs 0 dc 0 sin(0 {arf:.6g} {frf:.6g})",
        "rrf rfs rf 50",
        f"vlo los 0 dc 0 sin(0 {alo:.6g} {frf - IF_FREQUENCY:.6g})",
        "rlo los lo 50",
        "rif if 0 50",
        f"vvb vb 0 dc {vb:.6f}",
        f"nmix rf lo if vb mixm frf={frf:.6g}",
        card,
        ".save v(if)",
        ".control",
        f"tran 0.5p {stop} 0 0.5p",
        "write point",
        ".endc",
        ".end",
        "",
    ])


def model_loss(folder, card, frf, vb, prf=RF_DBM):
    run(folder, model_deck(card, frf, vb, prf), rawfiles=["point"], osdi=True)
    return if_loss(Path(folder) / "point", prf)


# the model of this run, and the model as a source of IF power for the trim procedure

def trim_card(coefficients, vc, axis):
    """A model card for the trim procedure: one 18 GHz fit at every frequency, no compression.

    The trim needs 18 GHz alone, so the card carries that fit at every frequency and is run at 18 GHz only.
    """
    return model_card("mixm", {f: coefficients for f in FIT_FREQUENCIES}, vc, axis=(axis[0], axis[-1]))


def fitted_card(folder, voltages, frf=18e9):
    """The trim card of this run: the quadratic of the 18 GHz loss in VB through the voltages of TRIM_FIT_CODES.

    The card holds VB to those voltages' range, so the best bias is searched within it.
    """
    axis = np.array([voltages[code] for code in TRIM_FIT_CODES])
    vc = float(axis[len(axis) // 2])
    for k, vb in enumerate(axis):
        show(f"fit_vb{k}_v", vb)
    jobs = [(point_loss, (folder / f"fit_18g_{k}", frf, vb)) for k, vb in enumerate(axis)]
    losses = run_all(jobs)
    for k, value in enumerate(losses):
        show(f"cl_18g_vb{k}_db", value)
    card = trim_card(fit_quadratic(axis, losses, vc)[:3], vc, axis)
    (folder / "ossel_mixer.model").write_text(card + "\n")
    return card, axis


class ModelSource:
    """A source of IF power for the trim procedure: the model in ngspice, one run a request."""

    def __init__(self, folder, card, voltages):
        self.folder, self.card, self.voltages = folder, card, voltages
        self.runs = 0

    def at_bias(self, vb):
        self.runs += 1
        where = self.folder / f"model_{self.runs:03d}"
        run(where, model_deck(self.card, trim.TRIM_RF_HZ, vb, RF_DBM), rawfiles=["point"], osdi=True)
        return where / "point"

    def __call__(self, code):
        return self.at_bias(self.voltages[code])
