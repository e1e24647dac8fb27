# ----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------
"""Corner, header and netlist from signoff's environment, and one ngspice run."""

import os
import pathlib
import re
import resource
import subprocess
import threading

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
    """Run this bench and its ngspice runs below the loop bench's priority."""
    os.nice(BACKGROUND_NICE)


# ---- processor time ---------------------------------------------------------
def processor_seconds():
    """Processor time of this process and of every child it has waited for,
    its ngspice runs among them."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def processor_note(bench, seconds=None):
    """A note line of the bench's processor time, which no row can read."""
    seconds = processor_seconds() if seconds is None else seconds
    if not seconds >= 0:
        raise ValueError(f"processor time {seconds!r} s")
    return f"note: {bench} bench processor time {seconds:.0f} s, its ngspice runs included"


def print_processor_time(bench):
    """Print the processor note; each command bench's main calls it at its end."""
    print(processor_note(bench), flush=True)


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
