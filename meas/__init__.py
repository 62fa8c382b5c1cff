from .waves import (
    MeasureError,
    Waves,
    crossing,
    crossings,
    delay,
    level_at_edge,
    read_wrdata,
    value_at,
    values_at,
    worst,
)

__all__ = [
    "MeasureError",
    "Waves",
    "crossing",
    "crossings",
    "delay",
    "level_at_edge",
    "read_wrdata",
    "value_at",
    "values_at",
    "worst",
]
