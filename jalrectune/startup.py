"""Figures of a start-up run, from the waveforms the deck wrote: python3 -m jalrectune.startup FOLDER."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice


def figures(times, storage, ready, bits):
    """released, early_steps (bank code changes before release), release voltage and ready pulses."""
    if len(bits) != 6:
        raise measure.MeasureError("six code bits are needed")
    rail = np.maximum(storage, 1e-3) / 2
    high = ready > rail
    # levels are only meaningful once storage can drive a gate
    alive = storage > 0.5
    code = sum((bit > rail).astype(int) << index for index, bit in enumerate(bits))
    rises = np.flatnonzero(alive[1:] & high[1:] & ~high[:-1]) + 1
    release = rises[0] if rises.size else None
    before = slice(0, release) if release is not None else slice(0, len(times))
    watched = code[before][alive[before]]
    early = int(np.count_nonzero(np.diff(watched))) if watched.size > 1 else 0
    return {
        "released": float(bool(high[-1]) and release is not None),
        "early_steps": float(early),
        "release_v": float(storage[release]) if release is not None else float("nan"),
        "release_us": float(times[release] * 1e6) if release is not None else float("nan"),
        "ready_pulses": float(rises.size),
        "final_code": float(code[-1]),
        "storage_end_v": float(storage[-1]),
    }


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"])
    times, (storage, ready, *bits) = spice.read_table(folder / "startup.txt", 8)
    for name, value in figures(times, storage, ready, bits).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
