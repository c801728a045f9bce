#!/usr/bin/env python3
"""Loop gain figures"""
import os
import sys

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from spancal.measure import figure_line, middlebrook, phase_margin, read_wrdata  # noqa: E402

CASES = [(state, code) for state in (0, 1) for code in (0, 31)]


def loop_figures(loops):
    """Return the figure lines for {(state, code): (frequency, loop gain)}."""
    lines = []
    margins = {}
    for (state, code), (frequency, loop) in sorted(loops.items()):
        # A return ratio that is not positive two decades below the dominant
        # pole is a positive loop, and one below unity never crosses it, so
        # neither has a phase margin.
        if loop[0].real <= 0 or abs(loop[0]) < 1:
            print(f"stability_post: state {state}, code {code}: loop gain at {frequency[0]:g} Hz "
                  f"is {loop[0]:.3g}, not above unity, so no phase margin", flush=True)
            margins.setdefault(state, {})[code] = None
            continue
        margin, unity = phase_margin(frequency, loop)
        print(f"stability_post: state {state}, code {code}, unity gain at {unity / 1e3:.1f} kHz, "
              f"phase margin {margin:.1f} deg, DC loop gain {abs(loop[0]):.3g}", flush=True)
        lines.append(figure_line(f"ugf_state{state}_code{code}_khz", unity / 1e3))
        margins.setdefault(state, {})[code] = margin

    # worst of the two code ends in each state, and of every case at 10 Hz
    for state in sorted(margins):
        if all(margin is not None for margin in margins[state].values()):
            lines.append(figure_line(f"pm_state{state}_deg", min(margins[state].values())))
    lines.append(figure_line("loop_gain_10hz", min(loop[0].real for _, loop in loops.values())))
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    loops = {}
    for state, code in CASES:
        path = os.path.join(folder, f"loop_state{state}_code{code}.txt")
        wave = read_wrdata(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
        loops[state, code] = (wave["time"], middlebrook(wave["tv_re"] + 1j * wave["tv_im"],
                                                        wave["ti_re"] + 1j * wave["ti_im"]))
    for line in loop_figures(loops):
        print(line)


if __name__ == "__main__":
    main()
