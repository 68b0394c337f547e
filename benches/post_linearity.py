#!/usr/bin/env python3
"""Linearity of both ranges from the DC sweeps that the linearity deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mamut_rx.measure import RawFileError, linearity_pct, read_raw  # noqa: E402

RANGES = (("lin_high_pct", "lin_high.raw"), ("lin_low_pct", "lin_low.raw"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for figure, name in RANGES:
        path = folder / name
        try:
            sweep = read_raw(path)[0]
            value = linearity_pct(sweep.scale, sweep["v(z)"])
        except (OSError, RawFileError, KeyError, ValueError) as error:
            print(f"post_linearity: {path}: {error}", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
