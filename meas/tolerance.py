import glob
import os
import sys

from meas import post
from meas.core import MeasureError

MOVE_DB = 1.0


def run_folder(out):
    """The one distortion run that a signoff sim --out folder holds."""
    found = glob.glob(os.path.join(out, "spec", "distortion", "*", ""))
    if len(found) != 1:
        raise MeasureError(f"{out}: {len(found)} distortion runs, not one")
    return found[0]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.tolerance COMMITTED_OUT TIGHT_OUT", file=sys.stderr)
        return 2
    try:
        committed, tight = (post.distortion(run_folder(out)) for out in argv[1:])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1

    status = 0
    for name in post.DISTORTION_RUNS:
        figure = f"hd3_below_fundamental_{name}_db"
        move = tight[figure] - committed[figure]
        verdict = "moves" if abs(move) >= MOVE_DB else "holds"
        print(f"{figure}: {committed[figure]:.4f} dB as committed, {tight[figure]:.4f} dB ten times tighter, "
              f"{move:+.4f} dB, {verdict}")
        if abs(move) >= MOVE_DB:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
