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
    mode_poles,
    noise_figure,
    ring_ratio,
)
from .spice import Session, SpiceError, kit_osdi
from .trim import CouplingTry, Evaluation, ModeDamping, Trim, TrimError, TrimResult, TuneRow

__all__ = [
    "Bandwidth",
    "CouplingTry",
    "Evaluation",
    "Gap",
    "Humps",
    "MeasureError",
    "ModeDamping",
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
    "mode_poles",
    "noise_figure",
    "ring_ratio",
]
