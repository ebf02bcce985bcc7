"""ngspice runner shared by the command benches"""
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

try:
    from benches import share
except ImportError:  # a bench started as a script has its own folder on the path
    import share

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?im)^.*(error|singular matrix|timestep too small|could not find|no such|aborted).*$")


class SimulationError(RuntimeError):
    pass


# ngspice processes that one bench runs side by side. Each has its own folder and one thread;
# signoff already runs several benches at once on the same cores, so the default stays small.
JOBS = max(1, int(os.environ.get("BENCH_JOBS", "3")))

# Niceness of the ngspice processes. The benches that end a sign-off run (model and loop) keep 0,
# and the others raise it, so that the last long runs are not held up by the short ones.
NICE = int(os.environ.get("BENCH_NICE", "0"))
_slots = threading.BoundedSemaphore(JOBS)

# ngspice processes on the whole machine, over every bench that signoff runs at once. More than
# one a core costs CPU time: a settling run of the pn estimate took 32 s alone, 34 s eight at a
# time and 42 s twenty-four at a time on eight cores.
MACHINE_SLOTS = max(1, int(os.environ.get("BENCH_SLOTS", len(os.sched_getaffinity(0)))))
SLOT_DIR = Path(os.environ.get("BENCH_SLOT_DIR", Path(tempfile.gettempdir()) / f"midrune-slots-{os.getuid()}"))


@contextmanager
def machine_slot():
    """Hold one of MACHINE_SLOTS lock files while a simulation runs; the lock goes with the process."""
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    # every bench looks as often: when the model and loop benches looked four times as often, the osc
    # bench's short runs waited so long between slots that it passed its time-out
    pause = 0.05
    while True:
        for index in range(MACHINE_SLOTS):
            handle = os.open(SLOT_DIR / f"slot{index}", os.O_CREAT | os.O_RDWR, 0o600)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                os.close(handle)
            return
        time.sleep(pause)


def _lower_priority():
    if NICE > 0:
        os.nice(NICE)


def set_jobs(jobs):
    """Bound the ngspice processes side by side to JOBS; call before any run starts."""
    global JOBS, _slots
    JOBS = max(1, int(jobs))
    _slots = threading.BoundedSemaphore(JOBS)


def parallel(calls):
    """Run CALLS, each a function of no argument, side by side; results in order, first error raised.

    The number of ngspice processes is bounded in run(), so calls may themselves call parallel().
    """
    calls = list(calls)
    if len(calls) <= 1 or JOBS <= 1:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def check_temperature(text, temperature, name):
    """Fail unless every analysis in the ngspice log TEXT ran at TEMPERATURE in C."""
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)
    if not found or any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise SimulationError(f"{name}: ran at {found or 'an unknown temperature'}, not {temperature:g} C")


def log(message):
    print(message, file=sys.stderr, flush=True)


def header():
    """Corner header and cell netlist that signoff hands a command bench."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{key} is not set to a readable file")
        paths.append(value)
    return "".join(f".include {p}\n" for p in paths)


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(deck_text, name, folder=None, timeout=3600):
    """Write deck NAME.sp into FOLDER, run ngspice on one thread, return the log text."""
    folder = Path(folder or workdir())
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    init = folder / ".spiceinit"
    content = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    if not init.is_file() or init.read_text() != content:
        # replaced whole, because runs side by side in one folder read it as they start
        scratch = folder / f".spiceinit.{threading.get_ident()}"
        scratch.write_text(content)
        os.replace(scratch, init)
    if share.folder() is None or "d_cosim" in deck_text:
        return _simulate(folder, deck, name, timeout)
    key = share.Keyed(deck_text + content, folder).key
    with share.claimed(key) as entry, share.watched(folder) as record:
        found = share.fetch(entry, folder)
        if found is not None:
            text, source = found
            log(f"cpu: {name} in {folder.name}, 0.0 s CPU, 0.0 s wall, the same run as in {source}")
            (folder / f"{name}.log").write_text(text)
            return text
        before = share.snapshot(folder)
        text = _simulate(folder, deck, name, timeout)
        if record["alone"]:
            share.store(entry, folder, before, {deck.name, f"{name}.log"}, text)
        return text


def _simulate(folder, deck, name, timeout):
    """Run ngspice on DECK in FOLDER, write NAME.log, and return the log text unless it failed."""
    with _slots, machine_slot():
        returncode, cpu, wall, stdout, stderr = _ngspice(folder, deck.name, name, timeout)
    log(f"cpu: {name} in {folder.name}, {cpu:.1f} s CPU, {wall:.1f} s wall")
    text = stdout + stderr
    (folder / f"{name}.log").write_text(text)
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {returncode}, see {folder / (name + '.log')}")
    bad = [m.group(0) for m in FATAL.finditer(text) if "warning" not in m.group(0).lower()]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()}")
    return text


def _ngspice(folder, deck, name, timeout):
    """Run ngspice -b on DECK in FOLDER; exit code, its own CPU and wall seconds, stdout and stderr."""
    out_path, err_path = folder / f".{name}.stdout", folder / f".{name}.stderr"
    started = time.time()
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL, preexec_fn=_lower_priority)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            # wait4 gives this child's own resource use, which getrusage cannot split between threads
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode == -9 and time.time() - started >= timeout:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s")
    stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return process.returncode, usage.ru_utime + usage.ru_stime, time.time() - started, stdout, stderr


def cpu_seconds():
    """CPU time, user plus system, of this process and of every child that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_cpu():
    """Print the bench's CPU time so far as the figure cpu_s."""
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


def figures(text):
    """Every 'name = number' line of a log, the last one of each name winning."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, *names):
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError(f"measure did not run: {', '.join(missing)}")
    return [found[n] for n in names]


def record(time, values, error=SimulationError, least=2):
    """TIME and VALUES as equal float vectors of at least LEAST samples with time rising; raises ERROR."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < least:
        raise error(f"expected two equal vectors of at least {least} samples, got shapes {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error("the record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise error("time must rise steadily")
    return time, values


def window_means(time, values, firsts, lasts, error=SimulationError):
    """Mean of VALUES from each of FIRSTS to the matching LASTS, by the trapezoid rule; raises ERROR.

    Bounds on crossings of a swing hold whole cycles, so the swing's ripple cancels.
    """
    time, values = record(time, values, error)
    means = np.empty(len(firsts))
    for k, (first, last) in enumerate(zip(firsts, lasts)):
        if not (np.isfinite(first) and np.isfinite(last) and time[0] <= first < last <= time[-1]):
            raise error(f"window {k} has no bounds inside the record")
        low, high = np.searchsorted(time, [first, last])
        inside = np.concatenate(([first], time[low:high], [last]))
        sampled = np.concatenate(([np.interp(first, time, values)], values[low:high], [np.interp(last, time, values)]))
        means[k] = np.trapezoid(sampled, inside) / (last - first)
    return means


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with 'set wr_singlescale'; returns time and COLUMNS vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1 if not _numeric(path) else 0)
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise SimulationError(f"{path}: expected {columns + 1} columns, found {data.shape}")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


def _numeric(path):
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(x) for x in first]
        return True
    except ValueError:
        return False
