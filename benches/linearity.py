"""Inverting-follower linearity and tail headroom from the cell bench's dc sweep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import transfer, wrdata  # noqa: E402

if __name__ == "__main__":
    try:
        _, y, nodes = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "sweep.txt")
        slope, _, deviation = transfer.line_deviation(y, nodes["v(xna,vcm)"])
        cascode = min(min(nodes["v(xa.ta)"] - nodes["v(xa.ca)"]), min(nodes["v(xa.tb)"] - nodes["v(xa.cb)"]))
        tail = min(min(nodes["v(xa.ca)"]), min(nodes["v(xa.cb)"]))
        print(f"dda_slope = {slope:.6g}")
        print(f"dda_dev_mv = {deviation * 1e3:.4g}")
        print(f"cascode_vds_min_mv = {cascode * 1e3:.4g}")
        print(f"tail_vds_min_mv = {tail * 1e3:.4g}")
        print(f"follower_tail_min_mv = {min(nodes['v(xa1.tp)']) * 1e3:.4g}")
    except (KeyError, ValueError, OSError) as problem:
        print(f"linearity failed: {problem}", file=sys.stderr)
        sys.exit(1)
