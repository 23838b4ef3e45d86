"""Measurements on ngspice results: tone levels, period averages, settling and loop gain."""

from .loop import loop_margin, return_ratio, worst_margin
from .periods import offset_from_slopes, period_averages, period_slopes, rising_edges, settled_value, settling_time
from .spice import comment_value, spice_number
from .tone import check_steps, read_time_points, steps_control, tone_dbc, tone_level, tran_max_step, uniform_step
from .wrdata import read_columns
