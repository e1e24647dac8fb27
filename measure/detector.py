# ----------------------------------------------------------------------------
# detector.py    offset and aperture of the bang-bang detector
# ----------------------------------------------------------------------------
"""Flip points of the detector's decision against the time difference.

A record is (difference_s, decision): the divided edge less the reference
edge at the detector's pins, and 1 for late, 0 for early, -1 for a decision
that is at no clean level when it is read (metastable or too slow)."""

import pathlib
import sys

import numpy as np

EARLY   = 0
LATE    = 1
UNCLEAR = -1


def _records(records):
    table = np.asarray(records, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] == 0:
        raise ValueError("records must be (difference_s, decision) pairs")
    if not np.all(np.isfinite(table)):
        raise ValueError("record has a value that is not finite")
    if not np.all(np.isin(table[:, 1], (EARLY, LATE, UNCLEAR))):
        raise ValueError("decision other than 1, 0 or -1")
    return table[:, 0], table[:, 1].astype(int)


def flip(records):
    """Return (flip_s, low_s, high_s) from one history of the latch.

    low_s is the latest difference read as early and high_s the latest
    difference that is not read as late while later than low_s, so the span
    holds every unclear decision; the flip is halfway between low_s and the
    earliest difference not read as early. Every early difference must lie
    below every other one."""
    difference, decision = _records(records)
    early = difference[decision == EARLY]
    late = difference[decision == LATE]
    unclear = difference[decision == UNCLEAR]
    if early.size == 0 or late.size == 0:
        raise ValueError(f"{early.size} early and {late.size} late decisions, one of each needed")
    low = early.max()
    other = np.concatenate((late, unclear))
    if not low < other.min():
        raise ValueError(f"early at {low * 1e12:.3f} ps lies above a later decision "
                         f"at {other.min() * 1e12:.3f} ps")
    high = max(late.min(), unclear.max()) if unclear.size else late.min()
    return float((low + other.min()) / 2), float(low), float(high)


def offset_aperture(after_early, after_late):
    """Offset and aperture sigma from the records of both latch histories.

    after_early holds the decisions taken with the latch holding early, and
    after_late those with it holding late. The offset is the mean of the two
    flips. The aperture sigma is half the span of difference over which the
    decision is not set by the difference alone: half the span from the
    lowest to the highest end of the two flips' brackets, which holds every
    unclear decision too. Returns a dict of the figures in seconds."""
    flip_early, low_e, high_e = flip(after_early)
    flip_late, low_l, high_l = flip(after_late)
    span = [low_e, high_e, low_l, high_l]
    return {
        "offset": (flip_early + flip_late) / 2,
        "aperture": (max(span) - min(span)) / 2,
        "hysteresis": flip_late - flip_early,
        "flip_after_early": flip_early,
        "flip_after_late": flip_late,
        "bracket": max(high_e - low_e, high_l - low_l),
    }


# ---- block bench on the loop's edges ------------------------------------------
# benches/blocks/bbpd_loop_tb.sp prints one line a decision:
#   record: HISTORY OK DIFFERENCE_S LATE_V REF_CHAIN_S DIV_CHAIN_S REF_EDGE_S DIV_EDGE_S
# and the supply as "vdd = VALUE". OK is 1 when every measure of the run was
# found. late is read as late above 90 % and as early below 10 % of vdd.
RECORD_FIELDS = 8


def read_loop_log(text):
    """Return (vdd, records) from the bench's log; each record is a dict.

    A record line of the wrong length, a value that is not a number, a record
    with a failed measure, a history other than 0 or 1, or a missing or
    repeated supply line is an error."""
    records, supplies = [], []
    for line in text.splitlines():
        if line.startswith("vdd = "):
            supplies.append(line[len("vdd = "):])
        if not line.startswith("record:"):
            continue
        fields = line.split()[1:]
        if len(fields) != RECORD_FIELDS:
            raise ValueError(f"record of {len(fields)} fields: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise ValueError(f"unreadable record: {line!r}") from exc
        if not np.all(np.isfinite(values)):
            raise ValueError(f"record has a value that is not finite: {line!r}")
        history, ok, difference, late_v, ref_chain, div_chain, ref_edge, div_edge = values
        if history not in (0, 1):
            raise ValueError(f"history {history} is neither 0 nor 1: {line!r}")
        if ok != 1:
            raise ValueError(f"a measure failed: {line!r}")
        records.append({"history": int(history), "difference": difference, "late_v": late_v,
                        "ref_chain": ref_chain, "div_chain": div_chain,
                        "ref_edge": ref_edge, "div_edge": div_edge})
    if len(supplies) != 1:
        raise ValueError(f"{len(supplies)} supply lines, one needed")
    vdd = float(supplies[0])
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    if not records:
        raise ValueError("no record")
    return vdd, records


def decision(late_v, vdd):
    """LATE above 90 % of vdd, EARLY below 10 %, UNCLEAR between."""
    if late_v > 0.9 * vdd:
        return LATE
    if late_v < 0.1 * vdd:
        return EARLY
    return UNCLEAR


def loop_offset(text):
    """Figures of the bench on the loop's edges, in seconds.

    The offset, aperture and hysteresis of offset_aperture over both latch
    histories, and, from the record nearest the offset, the pins' 20-80 %
    edges and the chain delays' difference (divided less reference)."""
    vdd, records = read_loop_log(text)
    histories = [[(r["difference"], decision(r["late_v"], vdd)) for r in records
                  if r["history"] == history] for history in (EARLY, LATE)]
    figures = offset_aperture(*histories)
    nearest = min(records, key=lambda r: abs(r["difference"] - figures["offset"]))
    figures.update({"ref_edge": nearest["ref_edge"], "div_edge": nearest["div_edge"],
                    "chain_skew": nearest["div_chain"] - nearest["ref_chain"]})
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.detector LOG", file=sys.stderr)
        return 2
    figures = loop_offset(pathlib.Path(argv[1]).read_text())
    for name in ("offset", "hysteresis", "aperture", "flip_after_early", "flip_after_late",
                 "ref_edge", "div_edge", "chain_skew"):
        print(f"{name}_ps = {figures[name] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
