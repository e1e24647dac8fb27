# ----------------------------------------------------------------------------
# dco_range.py    DCO range over the condition box and under mismatch
# ----------------------------------------------------------------------------
"""Runs the reduced DCO bench (bands 15, 2, 1 and 0) through signoff sim at
the 16 conditions of the box (`box`), or at one corner with its fixed-seed
mismatch samples (`mismatch CORNER`), and writes the table into doc/."""

import datetime
import json
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402

ROOT       = pathlib.Path(__file__).resolve().parent.parent
CONFIG     = "benches/dco_range_mismatch.toml"
BENCH      = "dco"
WORKERS    = int(os.environ.get("DCO_RANGE_WORKERS", "3"))   # ngspice runs at once, one thread each
FIGURES    = ("fmin_mhz", "fmax_mhz", "overlap_low_pct")

# ---- limits of the box ------------------------------------------------------
# The range with margin for the layout and mismatch, and the overlap
# (Fretick architecture, section 3)
FMIN_MAX    = 620.0         # MHz, at most
FMAX_MIN    = 1000.0        # MHz, at least
OVERLAP_MIN = 20.0          # percent, at least

# ---- conditions -------------------------------------------------------------
# The passives' corner is set by the corner alone, so each pair of process
# and passives is a corner, and --at sets supply and temperature.
CORNERS = {
    ("ss", "wcs"): "slow",
    ("ss", "bcs"): "slow_bcs",
    ("ff", "bcs"): "fast",
    ("ff", "wcs"): "fast_wcs",
}
SUPPLIES = (1.14, 1.26)
TEMPS    = (-40, 105)

def conditions():
    """The 16 conditions of the box, each a dict with its corner and label."""
    found = []
    for (process, passives), corner in CORNERS.items():
        for vdd in SUPPLIES:
            for temp in TEMPS:
                found.append({"process": process, "passives": passives, "vdd": vdd,
                              "temp": temp, "corner": corner,
                              "label": f"{process}_{passives}_{vdd:.2f}v_{temp}c"})
    return found


def read_figures(text, names=FIGURES):
    """Dict name -> value of the bench's printed figures; every name must be
    there with a finite number."""
    figures = {name: value for name, value in spice.values(text).items() if name in names}
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no line 'name = number' for {', '.join(missing)}")
    if not all(np.isfinite(list(figures.values()))):
        raise ValueError(f"a figure is not finite: {figures}")
    return figures


def misses(figures):
    """Limits of the box that the figures miss, as short labels."""
    missed = []
    if figures["fmin_mhz"] > FMIN_MAX:
        missed.append(f"fmin > {FMIN_MAX:.0f}")
    if figures["fmax_mhz"] < FMAX_MIN:
        missed.append(f"fmax < {FMAX_MIN:.0f}")
    if figures["overlap_low_pct"] < OVERLAP_MIN:
        missed.append(f"overlap < {OVERLAP_MIN:.0f} %")
    return missed


def worst(results, name):
    """Result whose figure is worst: the highest fmin, the lowest fmax or
    overlap. Results without figures are left out; None if none has any."""
    measured = [r for r in results if r.get("figures")]
    if not measured:
        return None
    pick = max if name == "fmin_mhz" else min
    return pick(measured, key=lambda r: r["figures"][name])


def spread(results, name):
    """Largest over smallest value of a figure over the results measured."""
    values = [r["figures"][name] for r in results if r.get("figures")]
    if not values or min(values) <= 0:
        raise ValueError(f"no positive {name} to take a spread of")
    return max(values) / min(values)


def sample_stats(values):
    """Least, greatest, mean and sample sigma of one figure."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{values.size} samples, 2 or more finite ones needed")
    return {"least": float(values.min()), "greatest": float(values.max()),
            "mean": float(values.mean()), "sigma": float(values.std(ddof=1))}


# ---- runs -------------------------------------------------------------------
def command_logs(out):
    """Every command.log of the bench under one run's --out folder, by the
    name of its run folder."""
    def order(path):
        name, _, number = path.parent.name.rpartition("_sample_")
        return (name, int(number)) if name and number.isdigit() else (path.parent.name, 0)

    return {path.parent.name: path
            for path in sorted(pathlib.Path(out).glob(f"spec/{BENCH}/*/command.log"), key=order)}


def run_signoff(arguments, out):
    """One signoff sim of the reduced bench; returns its exit code, its
    processor time in seconds (its own and its children's) and its output."""
    command = ["signoff", "sim", CONFIG, BENCH, *arguments, "--out", str(out)]
    with open(pathlib.Path(str(out) + ".log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, command


def box_run(condition, root):
    out = pathlib.Path(root) / condition["label"]
    code, cpu, command = run_signoff(["--corner", condition["corner"],
                                      "--at", f"vdd={condition['vdd']}",
                                      "--at", f"temp={condition['temp']}",
                                      "--samples", "0", "-j", "1"], out)
    result = dict(condition, exit=code, cpu_s=cpu, command=" ".join(command))
    logs = command_logs(out)
    try:
        if len(logs) != 1:
            raise ValueError(f"{len(logs)} bench logs under {out}, 1 expected")
        result["figures"] = read_figures(next(iter(logs.values())).read_text())
    except (ValueError, OSError) as exc:
        result["error"] = str(exc)
    return result


# ---- pages ------------------------------------------------------------------
def commit():
    """Short commit of the worktree, marked where blocks, benches or measure
    hold changes not committed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "blocks", "benches", "measure"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with changes not committed" if changed else "")


BOX_HEAD = """\
<!-- ---------------------------------------------------------------------------
dco_box.md    DCO range over the condition box
---------------------------------------------------------------------------- -->
# DCO range over the condition box

This page is generated by benches/dco_range.py (`make dco-box`) and is rewritten by each run.
Every figure on it comes from the schematics, the hand-written netlists with estimated wire loads,
and none from a model or an extracted layout.

## 1. Run

The run started on {date} at {start} UTC, on commit {commit}, and took {wall:.0f} s with at
most {workers} runs at once and {cpu:.0f} s of processor time. Each condition is one run of the
reduced DCO bench, which reads both ends of bands 15, 2, 1 and 0 in one deck a band, as below.

    signoff sim {config} {bench} --corner CORNER --at vdd=V --at temp=T --samples 0

The corner sets the process and the passives (ss with wcs passives is slow, ss with bcs slow_bcs,
ff with bcs fast, ff with wcs fast_wcs). The band overlap is the least of bands 0 and 1 and of
bands 1 and 2, which bound the bottom of the range.

## 2. Figures

The table gives each condition's lowest frequency (band 0 at fine 63), highest frequency (band 15
at fine 0) and least overlap at the bottom of the range, against fmin at most {fmin:.0f} MHz, fmax
at least {fmax:.0f} MHz and overlap at least {overlap:.0f} %.

| Process | Passives | Supply (V) | Temperature (°C) | Corner | fmin_mhz | fmax_mhz | overlap_low_pct | Missed | Processor time (s) |
|---|---|---|---|---|---|---|---|---|---|
"""


def box_page(start, wall, version, results):
    text = BOX_HEAD.format(date=start.strftime("%Y-%m-%d"), start=start.strftime("%H:%M"),
                           commit=version, wall=wall, workers=WORKERS,
                           cpu=sum(r["cpu_s"] for r in results), config=CONFIG, bench=BENCH,
                           fmin=FMIN_MAX, fmax=FMAX_MIN, overlap=OVERLAP_MIN)
    for r in results:
        if r.get("figures"):
            f = r["figures"]
            cells = [f"{f['fmin_mhz']:.2f}", f"{f['fmax_mhz']:.2f}",
                     f"{f['overlap_low_pct']:.2f}", ", ".join(misses(f)) or "none"]
        else:
            cells = ["not measured"] * 3 + [r.get("error", "no figures")]
        text += (f"| {r['process']} | {r['passives']} | {r['vdd']:.2f} | {r['temp']} | "
                 f"{r['corner']} | " + " | ".join(cells) + f" | {r['cpu_s']:.0f} |\n")

    failed = [r for r in results if not r.get("figures")]
    missed = [r for r in results if r.get("figures") and misses(r["figures"])]
    text += "\n## 3. Worst conditions\n\n"
    if failed:
        text += (f"{len(failed)} of {len(results)} conditions gave no figures, so the box is "
                 f"not judged on them.\n\n")
    text += (f"{len(missed)} of {len(results)} measured conditions miss a limit of the box. "
             f"The table gives the worst condition for each figure, and for fmin and fmax the "
             f"spread, the largest over the smallest value over the conditions measured.\n\n"
             "| Figure | Worst | Condition | Spread |\n|---|---|---|---|\n")
    for name in FIGURES:
        r = worst(results, name)
        if r is not None:
            ratio = f"{spread(results, name):.3f}" if name != "overlap_low_pct" else ""
            text += (f"| {name} | {r['figures'][name]:.2f} | {r['process']}, {r['passives']} "
                     f"passives, {r['vdd']:.2f} V, {r['temp']} °C ({r['corner']}) | {ratio} |\n")
    return text


MISMATCH_HEAD = """\
<!-- ---------------------------------------------------------------------------
{name}    DCO range under mismatch at {where}
---------------------------------------------------------------------------- -->
# DCO range under mismatch at {where}

This page is generated by benches/dco_range.py (`make dco-mismatch {make}`) and is
rewritten by each run. Every figure on it comes from the schematics, the hand-written netlists with
estimated wire loads, and none from a model or an extracted layout.

## 1. Run

The run started on {date} at {start} UTC, on commit {commit}, and took {wall:.0f} s with -j
{workers} and {cpu:.0f} s of processor time. It is `signoff sim {config} {bench} --corner {corner}{at}
-j {workers}`, the reduced DCO bench (bands 15, 2, 1 and 0), once without mismatch and once for each
fixed-seed sample of the kit's mismatch models.

## 2. Figures

The table gives the figures without mismatch and over the samples, against fmin at most
{fmin:.0f} MHz, fmax at least {fmax:.0f} MHz and overlap at least {overlap:.0f} %.

| Figure | without mismatch | samples | least | greatest | mean | sigma | sigma (%) | samples missed |
|---|---|---|---|---|---|---|---|---|
"""


LIMITS = {"fmin_mhz": lambda v: v <= FMIN_MAX, "fmax_mhz": lambda v: v >= FMAX_MIN,
          "overlap_low_pct": lambda v: v >= OVERLAP_MIN}


def label(corner, ats):
    """Name of a mismatch run: the corner and each --at setting."""
    return "_".join([corner] + [a.replace("=", "") for a in ats])


def mismatch_page(corner, start, wall, version, cpu, nominal, samples, failed, ats=()):
    """nominal: figures without mismatch or None; samples: folder -> figures;
    failed: folder -> reason."""
    where = ", ".join([corner] + list(ats))
    make = " ".join([f"CORNER={corner}"] + ([f"AT='{' '.join(ats)}'"] if ats else []))
    text = MISMATCH_HEAD.format(name=f"dco_mismatch_{label(corner, ats)}.md", corner=corner,
                                where=where, make=make,
                                at="".join(f" --at {a}" for a in ats),
                                date=start.strftime("%Y-%m-%d"), start=start.strftime("%H:%M"),
                                commit=version, wall=wall, workers=WORKERS, cpu=cpu,
                                config=CONFIG, bench=BENCH, fmin=FMIN_MAX, fmax=FMAX_MIN,
                                overlap=OVERLAP_MIN)
    for name in FIGURES:
        values = [f[name] for f in samples.values()]
        plain = f"{nominal[name]:.2f}" if nominal else "not measured"
        missed = sum(not LIMITS[name](v) for v in values)
        if len(values) >= 2:
            s = sample_stats(values)
            text += (f"| {name} | {plain} | {len(values)} | {s['least']:.2f} | "
                     f"{s['greatest']:.2f} | {s['mean']:.2f} | {s['sigma']:.2f} | "
                     f"{100 * s['sigma'] / s['mean']:.2f} | {missed} |\n")
        else:
            text += f"| {name} | {plain} | {len(values)} | | | | | | {missed} |\n"
    text += "\n## 3. Samples\n\nThe table gives each sample's figures.\n\n"
    text += "| Run | " + " | ".join(FIGURES) + " |\n|---|" + "---|" * len(FIGURES) + "\n"
    for folder, figures in samples.items():
        text += f"| {folder} | " + " | ".join(f"{figures[n]:.2f}" for n in FIGURES) + " |\n"
    for folder, reason in failed.items():
        text += f"| {folder} | not measured: {reason} |" + " |" * (len(FIGURES) - 1) + "\n"
    return text


# ---- main -------------------------------------------------------------------
def box(out_root, page):
    start = datetime.datetime.now(datetime.timezone.utc)
    version = commit()
    out_root.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda c: box_run(c, out_root), conditions()))
    wall = (datetime.datetime.now(datetime.timezone.utc) - start).total_seconds()
    (out_root / "results.json").write_text(json.dumps(
        {"start": start.isoformat(), "wall": wall, "version": version, "results": results}))
    page.write_text(box_page(start, wall, version, results))
    for r in results:
        shown = r.get("figures") or {"error": r.get("error")}
        print(f"{r['label']}: {shown}, {r['cpu_s']:.0f} s")
    return 1 if any(not r.get("figures") for r in results) else 0


def box_again(out_root, page):
    """The box page again from the results a box run saved, with no run."""
    saved = json.loads((out_root / "results.json").read_text())
    page.write_text(box_page(datetime.datetime.fromisoformat(saved["start"]), saved["wall"],
                             saved["version"], saved["results"]))
    return 0


def mismatch(corner, ats, out_root, page):
    start = datetime.datetime.now(datetime.timezone.utc)
    version = commit()
    out = out_root / label(corner, ats)
    out.parent.mkdir(parents=True, exist_ok=True)
    at_args = [word for a in ats for word in ("--at", a)]
    _, cpu, _ = run_signoff(["--corner", corner, *at_args, "-j", str(WORKERS)], out)
    wall = (datetime.datetime.now(datetime.timezone.utc) - start).total_seconds()
    nominal, samples, failed = None, {}, {}
    for folder, path in command_logs(out).items():
        try:
            figures = read_figures(path.read_text())
        except (ValueError, OSError) as exc:
            failed[folder] = str(exc)
            continue
        if "_sample_" not in folder:
            nominal = figures
        else:
            samples[folder] = figures
    page.write_text(mismatch_page(corner, start, wall, version, cpu, nominal, samples, failed,
                                  ats))
    print(page.read_text())
    return 1 if failed or nominal is None or len(samples) < 2 else 0


def main(argv):
    build = ROOT / "build"
    # a trial circuit's box goes elsewhere than the recorded page
    runs = pathlib.Path(os.environ.get("DCO_BOX_RUNS", build / "dco_box"))
    box_page_path = pathlib.Path(os.environ.get("DCO_BOX_PAGE", ROOT / "doc" / "dco_box.md"))
    if argv[:1] == ["box"] and len(argv) == 1:
        return box(runs, box_page_path)
    if argv == ["box", "--page"]:
        return box_again(runs, box_page_path)
    if argv[:1] == ["mismatch"] and len(argv) >= 2 and all("=" in a for a in argv[2:]):
        corner, ats = argv[1], argv[2:]
        return mismatch(corner, ats, build / "dco_mismatch",
                        ROOT / "doc" / f"dco_mismatch_{label(corner, ats)}.md")
    print("usage: dco_range.py box [--page] | mismatch CORNER [NAME=VALUE ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
