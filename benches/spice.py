# ----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------
"""Corner, header and netlist from signoff's environment, and one ngspice run."""

import contextlib
import fcntl
import os
import pathlib
import re
import subprocess
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

SPICEINIT = """\
set num_threads=1
osdi '{pdk}/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '{pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{pdk}/libs.tech/ngspice/osdi/mosvar.osdi'
"""

ERRORS = re.compile(r"^\s*(error|.*fatal|.*aborted|.*singular matrix|.*timestep too small)",
                    re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def need(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    return {
        "name": need("SIGNOFF_CORNER"),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(need("SIGNOFF_VDD")),
        "temp": float(need("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def run_dir():
    path = pathlib.Path(need("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def header_lines():
    return pathlib.Path(need("SIGNOFF_HEADER")).read_text()


def netlist_lines():
    return pathlib.Path(need("SIGNOFF_NETLIST")).read_text()


def stdcell_netlist():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SpiceError(f"kit standard cells missing: {path}")
    return path


def write_spiceinit(folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    for model in ("psp103.osdi", "psp103_nqs.osdi"):
        if not (pdk / "libs.tech/ngspice/osdi" / model).is_file():
            raise SpiceError(f"kit model missing: {model}")
    # Runs at once in one folder each write it, so each writes its own copy
    # and renames it, and none reads a file cut short by another.
    own = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    own.write_text(SPICEINIT.format(pdk=pdk))
    os.replace(own, folder / ".spiceinit")


# The loop bench's transistor run is the longest chain of a sign-off run, and
# every other command bench runs beside it. Those benches lower their own
# priority, so the loop's ngspice runs keep whole cores; no figure changes.
BACKGROUND_NICE = 5


def yield_to_loop():
    """Run this bench and its ngspice runs below the loop bench's priority,
    each run in a core slot that the loop bench's runs leave free."""
    global _background
    os.nice(BACKGROUND_NICE)
    _background = True


# ---- core slots -------------------------------------------------------------
# Signoff starts eight benches at once, and several start more than one
# ngspice run each, so that 11 to 14 runs shared the 8 cores in the CI run
# started 2026-12-23 18:31 UTC, and the same decks took more processor time
# (Open items in detail, section 10). A background bench's run therefore waits
# for a slot among the cores that the loop bench's runs leave free; the loop's
# own runs never wait. Slots are lock files, which every bench on the machine
# shares and the kernel frees when a run's holder exits.
SLOT_DIR  = pathlib.Path(os.environ.get("FRETICK_SLOT_DIR", "/tmp/fretick-ngspice-slots"))
SLOT_POLL = 0.5             # seconds between looks for a free slot
_background = False


def cores():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def _take(path):
    """Descriptor holding the lock file path, or None where another holds it."""
    handle = os.open(path, os.O_CREAT | os.O_RDWR, 0o666)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(handle)
        return None
    return handle


def held(prefix, count):
    """How many of the slots prefix0 .. prefix<count-1> are held."""
    busy = 0
    for index in range(count):
        handle = _take(SLOT_DIR / f"{prefix}{index}")
        if handle is None:
            busy += 1
        else:
            os.close(handle)
    return busy


def free_slots(total, loop_runs):
    """Background slots beside loop_runs loop runs on total cores, at least
    one, so that no bench waits for ever. Example: 8 cores and 6 loop runs
    give 2."""
    if total < 1 or loop_runs < 0:
        raise ValueError(f"{total} cores and {loop_runs} loop runs")
    return max(total - loop_runs, 1)


@contextlib.contextmanager
def core_slot(background=None):
    """Hold a core slot for one ngspice run: a loop slot at once, or the
    first free background slot, waiting while there is none."""
    background = _background if background is None else background
    SLOT_DIR.mkdir(parents=True, exist_ok=True)
    total = cores()
    handle = None
    if not background:
        for index in range(total):
            handle = _take(SLOT_DIR / f"loop{index}")
            if handle is not None:
                break
    else:
        while handle is None:
            for index in range(free_slots(total, held("loop", total))):
                handle = _take(SLOT_DIR / f"run{index}")
                if handle is not None:
                    break
            else:
                time.sleep(SLOT_POLL)
    try:
        yield
    finally:
        if handle is not None:
            os.close(handle)


def run(deck_text, folder, name, timeout=3600):
    """Write NAME.sp in FOLDER, run ngspice in batch, return the log text.

    A run that errors, times out or exits non-zero raises SpiceError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with core_slot():
            proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                  capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0 or ERRORS.search(log):
        raise SpiceError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def values(log):
    """Every 'name = number' line of a log, as a dict."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found
