"""Pump current against the control voltage, from the points that the pump bench echoes

Each line 'icp_point code C offset DV vctrl V up_ua IU dn_ua ID' gives the up current (cal_up on) and the down
current (cal_dn on) with vctrl held at Vmid + DV. For each code and polarity the spread is the largest
|I(Vmid + DV) / I(Vmid) - 1| over the offsets, in percent; the figure is the worst of them.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ormeld.measure import MeasureError  # noqa: E402

KEYS = ("code", "offset", "vctrl", "up_ua", "dn_ua")


def read_points(lines):
    """{code: {offset: (up_ua, dn_ua)}} from the bench's icp_point lines."""
    points = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "icp_point":
            continue
        if len(words) != 1 + 2 * len(KEYS) or tuple(words[1::2]) != KEYS:
            raise MeasureError(f"cannot read the line {line.strip()!r}")
        try:
            code, offset, _, up, dn = (float(word) for word in words[2::2])
        except ValueError as error:
            raise MeasureError(f"a value is not a number in {line.strip()!r}") from error
        if code != int(code):
            raise MeasureError(f"code {code} is not a whole number")
        if not (up > 0 and dn > 0):
            raise MeasureError(f"the current is not positive in {line.strip()!r}")
        offset = round(offset, 6)
        table = points.setdefault(int(code), {})
        if offset in table:
            raise MeasureError(f"code {int(code)} has offset {offset} twice")
        table[offset] = (up, dn)
    if not points:
        raise MeasureError("the log holds no icp_point line")
    return points


def spreads(points):
    """Worst spread in percent, with its code, offset and polarity, and the worst of each polarity."""
    worst = {"up": (-1.0, None, None), "dn": (-1.0, None, None)}
    for code, table in sorted(points.items()):
        if 0.0 not in table:
            raise MeasureError(f"code {code} has no point at Vmid")
        if not any(offset < 0 for offset in table) or not any(offset > 0 for offset in table):
            raise MeasureError(f"code {code} lacks a point on each side of Vmid")
        mid = table[0.0]
        for offset, currents in sorted(table.items()):
            for k, polarity in enumerate(("up", "dn")):
                spread = 100 * abs(currents[k] / mid[k] - 1)
                if spread > worst[polarity][0]:
                    worst[polarity] = (spread, code, offset)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = (folder / "run.log").read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the pump bench's log: {error}") from error
    worst = spreads(read_points(lines))
    for polarity in ("up", "dn"):
        spread, code, offset = worst[polarity]
        print(f"icp_flat_{polarity}_pct = {spread:.3f}")
        print(f"icp_flat_{polarity}_code = {code}")
        print(f"icp_flat_{polarity}_offset_v = {offset:g}")
    print(f"icp_flat_pct = {max(worst['up'][0], worst['dn'][0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pump_flatness: {error}", file=sys.stderr)
        sys.exit(1)
