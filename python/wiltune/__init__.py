"""Wiltune filter trim and measurement"""

from .measure import (
    Bandwidth,
    Gap,
    Humps,
    MeasureError,
    NoEdgeError,
    Resonance,
    SplitBandError,
    bandwidth,
    beat_period,
    coverage_gap,
    gnet,
    humps,
    noise_figure,
    ring_ratio,
)
from .spice import Session, SpiceError, kit_osdi
from .trim import Evaluation, Trim, TrimError, TrimResult, TuneRow

__all__ = [
    "Bandwidth",
    "Evaluation",
    "Gap",
    "Humps",
    "MeasureError",
    "NoEdgeError",
    "Resonance",
    "Session",
    "SpiceError",
    "SplitBandError",
    "Trim",
    "TrimError",
    "TrimResult",
    "TuneRow",
    "bandwidth",
    "beat_period",
    "coverage_gap",
    "gnet",
    "humps",
    "kit_osdi",
    "noise_figure",
    "ring_ratio",
]
