"""Waveform reading and bench measurements of the modulator."""

from .bench import BenchError, number, post, setting
from .measure import (
    C1_CYCLES,
    CHARGE_GAIN,
    FULL_SCALE,
    MEASURED_CYCLES,
    OFFSET_CYCLES,
    SETTLE_CYCLES,
    WARM_CLOCKS,
    MeasureError,
    bitstream,
    charge_gain_after_release,
    falling_edges,
    input_offset_v,
    mean_error_pct,
    mean_power_mw,
    measured_window,
    offset_after_release_v,
    offset_pct,
    reference_settle_us,
    release_time,
    rising_edges,
    settle_after_release_ns,
    settle_ns,
    warm_end,
    weighted_mean,
)
from .waveform import WaveformError, read_wrdata
