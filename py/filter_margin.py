"""Phase margin of the built filter with the measured varactor load"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ormeld.loop import margin_at  # noqa: E402
from ormeld.measure import MeasureError, read_wrdata  # noqa: E402

CROSSOVERS = {"low": 1.6e6, "mid": 2.0e6, "high": 2.4e6}


def margins(path):
    """Margins at each planned crossover from the filter response the osc bench wrote."""
    data = read_wrdata(path)
    if not {"frequency", "zr", "zi"} <= set(data):
        raise MeasureError(f"{path} lacks the columns frequency, zr and zi")
    z = data["zr"] + 1j * data["zi"]
    if np.any(np.abs(z) <= 0):
        raise MeasureError("the filter response has a zero magnitude")
    found = {name: margin_at(data["frequency"], z, f) for name, f in CROSSOVERS.items()}
    found["min"] = min(found.values())
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in margins(folder / "lpf_ac.dat").items():
        print(f"filter_pm_{name}_deg = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"filter_margin: {error}", file=sys.stderr)
        sys.exit(1)
