"""Phase margin of the built filter with the measured varactor load"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ormeld.loop import margin_at  # noqa: E402
from ormeld.measure import MeasureError, read_wrdata  # noqa: E402

CROSSOVERS = {"low": 1.6e6, "mid": 2.0e6, "high": 2.4e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "lpf_ac.dat")
    freq = data["frequency"]
    z = data["zr"] + 1j * data["zi"]
    if np.any(np.abs(z) <= 0):
        raise MeasureError("the filter response has a zero magnitude")
    margins = {name: margin_at(freq, z, f) for name, f in CROSSOVERS.items()}
    for name, value in margins.items():
        print(f"filter_pm_{name}_deg = {value:.2f}")
    print(f"filter_pm_min_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"filter_margin: {error}", file=sys.stderr)
        sys.exit(1)
