import os
import sys

import mixer_runs as mr
from mixer_runs import RunError

import noise_post


def main():
    folder = mr.run_folder()

    # klu has no .noise, and option sparse with reset after the transient left klu in place, so
    # the frozen points run in a second deck with sparse, from the transient's rawfile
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
