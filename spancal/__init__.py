"""spancal reference: measurement helpers for the simulation benches."""

from .measure import (box_tc_ppm, figure_line, middlebrook, peak_to_peak,
                      phase_margin, read_wrdata, sar_search, settle_time)

__all__ = ["read_wrdata", "box_tc_ppm", "settle_time", "peak_to_peak",
           "middlebrook", "phase_margin", "sar_search", "figure_line"]
