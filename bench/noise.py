"""noise: the DSB noise figure at 18 GHz in two runs of the whole mixer on this run's netlist.

bench/noise.sp is the large-signal transient, solved with KLU as every RF transient is;
bench/noise_points.sp loads its rawfile and runs .noise at 16 frozen points of its last LO period
with Sparse, since KLU has no .noise. bench/noise_post.py reads both runs' rawfiles.
"""
import os
import sys

import mixer_runs as mr
from mixer_runs import RunError

import noise_post


def main():
    folder = mr.run_folder()
    tran = folder / "tran"
    mr.run(tran, mr.file_deck(mr.ROOT / "bench" / "noise.sp"), rawfiles=["noise_tran"])
    points = folder / "points"
    rawfiles = [f"noise_{k}" for k in range(noise_post.FROZEN_POINTS)]
    mr.run(points, mr.file_deck(mr.ROOT / "bench" / "noise_points.sp"), rawfiles=rawfiles,
           inputs=[tran / "noise_tran"])
    os.environ["SIGNOFF_DIR"] = str(points)
    sys.stdout.flush()
    noise_post.main()


if __name__ == "__main__":
    try:
        main()
    except (RunError, noise_post.MeasureError, noise_post.ossel.RawFileError, noise_post.ossel.ToneError,
            KeyError, OSError, ValueError) as error:
        sys.exit(f"noise: {error}")
    finally:
        mr.show_cpu()
