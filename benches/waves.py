"""Waveforms that a deck wrote with wrdata, one scale column and one column a vector."""
import os
import sys
from pathlib import Path

import numpy as np


def read_waves(path, signals, minimum_rows=100, scale="time"):
    """The named vectors as {name: array}, v() stripped, with the scale (the time) under 't'."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].lower().split()]
    missing = [name for name in [scale] + list(signals) if name not in names]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[1] != len(names) or table.shape[0] < minimum_rows:
        raise ValueError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected {len(names)}")
    # ngspice can print two time points closer than its digits show, so equal neighbours pass
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path} has non-finite values or a {scale} axis that goes back")
    waves = {"t": table[:, names.index(scale)]}
    waves.update({name: table[:, names.index(name)] for name in signals})
    return waves


def post_main(argv, name, default, figures, signals):
    """A deck post: read the deck's waveform file (or the one named), print its figures, and exit 1 on
    any file that cannot be read."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / default
    try:
        results = figures(read_waves(path, signals))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0
