#!/usr/bin/env python3
"""Loop gain figures"""
import os
import sys

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import figure_line, middlebrook, phase_margin, read_wrdata  # noqa: E402

CASES = [(state, code) for state in (0, 1) for code in (0, 31)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    margins = {}
    for state, code in CASES:
        path = os.path.join(folder, f"loop_state{state}_code{code}.txt")
        wave = read_wrdata(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
        loop = middlebrook(wave["tv_re"] + 1j * wave["tv_im"], wave["ti_re"] + 1j * wave["ti_im"])

        # The sweep starts two decades below the dominant pole, so a return ratio that is
        # not positive there means a positive loop or a break in the wrong place.
        if loop[0].real <= 0:
            raise SystemExit(f"stability_post: state {state}, code {code}: loop gain at "
                             f"{wave['time'][0]:g} Hz is {loop[0]:.3g}, not positive")
        margin, unity = phase_margin(wave["time"], loop)
        print(f"stability_post: state {state}, code {code}, unity gain at {unity / 1e3:.1f} kHz, "
              f"phase margin {margin:.1f} deg, DC loop gain {abs(loop[0]):.3g}", flush=True)
        print(figure_line(f"ugf_state{state}_code{code}_khz", unity / 1e3))
        margins[state, code] = margin

    # worst of the two code ends in each state
    for state in (0, 1):
        print(figure_line(f"pm_state{state}_deg", min(margins[state, code] for code in (0, 31))))


if __name__ == "__main__":
    main()
