from dataclasses import dataclass

from fern.imagecheck import RANGE_FREQUENCIES, RANGE_PAIRS, RANGE_SIGMAS, RANGE_THICKNESSES

UM = 1e-6

# substrates that no silicon die describes are refused
H_SI_LOWEST = 1 * UM
H_SI_HIGHEST = 2e-3
SIGMA_SI_CEILING = 1e7

# widest line of the mesh halving study (the 25 um buses of m5_ring_bus)
MESH_STUDY_WIDTH = 25 * UM

IMAGE_STUDY = "study Range of the complex image"
MESH_STUDY = "study Mesh halving"

# a value printed to six digits and read back stays inside
SLACK = 1e-9


@dataclass(frozen=True)
class Span:
    """Range of one quantity that a study of the method checked."""
    quantity: str
    unit: str
    scale: float
    low: float
    high: float
    study: str

    def contains(self, value: float) -> bool:
        return self.low * (1 - SLACK) <= value <= self.high * (1 + SLACK)

    def shown(self, value: float) -> str:
        return f"{value / self.scale:.6g} {self.unit}"

    def text(self) -> str:
        if self.low == 0:
            return f"up to {self.shown(self.high)}"
        return f"{self.low / self.scale:.6g} to {self.shown(self.high)}"


CHECKED = (
    Span("sigma_si", "S/m", 1.0, min(RANGE_SIGMAS), max(RANGE_SIGMAS), IMAGE_STUDY),
    Span("h_si", "um", UM, min(RANGE_THICKNESSES), max(RANGE_THICKNESSES), IMAGE_STUDY),
    Span("frequency", "GHz", 1e9, min(RANGE_FREQUENCIES), max(RANGE_FREQUENCIES), IMAGE_STUDY),
    Span("bundle width", "um", UM, 0.0, max(RANGE_PAIRS), IMAGE_STUDY),
    Span("line width", "um", UM, 0.0, MESH_STUDY_WIDTH, MESH_STUDY),
)


def number(value: float) -> str:
    return f"{value:g}".replace("e+0", "e").replace("e+", "e")


SIGMA_SI_ALLOWED = f"sigma_si must be a finite conductivity above 0 and below {number(SIGMA_SI_CEILING)} S/m"
H_SI_ALLOWED = f"h_si must be a thickness from {number(H_SI_LOWEST / UM)} um to {number(H_SI_HIGHEST * 1e3)} mm"


def sigma_si_allowed(sigma_si: float) -> bool:
    return 0 < sigma_si < SIGMA_SI_CEILING


def h_si_allowed(h_si: float) -> bool:
    return H_SI_LOWEST * (1 - SLACK) <= h_si <= H_SI_HIGHEST * (1 + SLACK)


def case_values(case, freqs) -> list[tuple[str, float]]:
    """Values of a run of a case that a checked range applies to; the
    frequencies as their lowest and highest."""
    bottom = min(line.y - line.width / 2 for line in case.lines)
    top = max(line.y + line.width / 2 for line in case.lines)
    return [("sigma_si", case.sigma_si), ("h_si", case.h_si), ("frequency", min(freqs)),
            ("frequency", max(freqs)), ("bundle width", top - bottom),
            ("line width", max(line.width for line in case.lines))]


def checked_values(case, freqs) -> list[tuple[Span, float]]:
    """Each value of a run of a case beside the range that was checked for it."""
    spans = {span.quantity: span for span in CHECKED}
    return [(spans[quantity], value) for quantity, value in case_values(case, freqs)]


def outside_checked(case, freqs) -> list[dict]:
    """Every value of the run that lies outside its checked range, once each."""
    found = []
    for span, value in checked_values(case, freqs):
        quantity = span.quantity
        entry = {"quantity": quantity, "value": float(f"{value / span.scale:.9g}"), "unit": span.unit,
                 "checked": span.text(), "study": span.study}
        if not span.contains(value) and entry not in found:
            found.append(entry)
    return found


def describe(entry: dict) -> str:
    return (f"{entry['quantity']} {entry['value']:.6g} {entry['unit']} lies outside the checked range "
            f"({entry['checked']}, {entry['study']})")
