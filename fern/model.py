from dataclasses import dataclass, field

import numpy as np

ORIGIN = ("kit", "corner", "temp", "res_setting", "sigma_si", "h_si")


@dataclass(frozen=True)
class Segment:
    index: int
    line: int
    net: str
    position: int
    layer: str
    x0: float
    x1: float
    y: float
    width: float
    z_bottom: float
    thickness: float

    @property
    def length(self) -> float:
        return self.x1 - self.x0


class SegmentSet:
    segments: tuple[Segment, ...]

    @property
    def nets(self) -> tuple[str, ...]:
        seen = []
        for segment in self.segments:
            if segment.net not in seen:
                seen.append(segment.net)
        return tuple(seen)

    def line_segments(self, net: str) -> list[Segment]:
        chosen = [s for s in self.segments if s.net == net]
        return sorted(chosen, key=lambda s: s.position)


@dataclass
class SegmentModel(SegmentSet):
    case: str
    freq: float
    segments: tuple[Segment, ...]
    resistance: np.ndarray
    inductance: np.ndarray
    info: dict = field(default_factory=dict)
    capacitance: object = None

    def impedance(self) -> np.ndarray:
        return self.resistance + 2j * np.pi * self.freq * self.inductance


def origin(case, stack) -> dict:
    """Where a model comes from, as every written netlist states it."""
    return {"kit": stack.kit, "corner": stack.corner, "temp": stack.temp, "res_setting": stack.res_setting,
            "sigma_si": case.sigma_si, "h_si": case.h_si}
