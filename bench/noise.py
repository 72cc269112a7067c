import os
import sys

import mixer_runs
from mixer_runs import RunError

import noise_post


def main():
    folder = mixer_runs.run_folder()

    # klu has no .noise, and option sparse with reset after the transient left klu in place, so
    # the frozen points run in a second deck with sparse, from the transient's rawfile
    bench = mixer_runs.ROOT / "bench"
    tran = folder / "tran"
    mixer_runs.run(tran, mixer_runs.file_deck(bench / "noise.sp"), rawfiles=["noise_tran"])
    points = folder / "points"
    rawfiles = [f"noise_{k}" for k in range(noise_post.FROZEN_POINTS)]
    mixer_runs.run(points, mixer_runs.file_deck(bench / "noise_points.sp"), rawfiles=rawfiles,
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
        mixer_runs.show_cpu()
