import math
from dataclasses import dataclass
from pathlib import Path

from fern import ngspice
from fern.provenance import project_file
from fern.paths.waveform import Figure, delay, elmore, first_moment, settled, slew

DECK = project_file("decks/rc_step.sp")

BOUND = 0.01

# the moment integral stops with the run, and its tail is about the residual
# times the slowest time constant, so the far end must be much closer than 1 %
MOMENT_SETTLING = 1e-3

RC_OHMS = 200.0
RC_FARADS = 1e-12
RC_RAMP = 1e-4
RC_MAX_STEP = 1e-3
RC_STOP = 12.0

DELAY_PER_RC = math.log(2.0)
SLEW_PER_RC = math.log(9.0)


def within(error: float, bound: float = BOUND) -> bool:
    """True when a relative error is finite and its size is at most bound."""
    return math.isfinite(error) and abs(error) <= bound


@dataclass(frozen=True)
class Judged:
    """A measured figure against the value a hand calculation expects."""
    figure: Figure
    expected: float
    basis: str
    bound: float = BOUND

    @property
    def error(self) -> float:
        return (self.figure.value - self.expected) / self.expected

    @property
    def passed(self) -> bool:
        return within(self.error, self.bound)

    def describe(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.figure.name} {self.figure.value * 1e12:.5g} ps against {self.basis} "
                f"{self.expected * 1e12:.5g} ps: {100 * self.error:+.3g} %, bound {100 * self.bound:g} %, "
                f"{verdict} ({self.figure.edge} at {self.figure.node}, raw file {self.figure.raw})")


def rc_step_deck(edge, ohms=RC_OHMS, farads=RC_FARADS, low=0.0, high=1.8, raw="rc_step.raw") -> str:
    tau = ohms * farads
    start, end = (low, high) if edge == "rise" else (high, low)
    ramp_start = tau
    return ngspice.fill(DECK, start=f"{start:.12g}", end=f"{end:.12g}", ohms=f"{ohms:.12g}",
                        farads=f"{farads:.12g}", ramp_start=f"{ramp_start:.12g}",
                        ramp_end=f"{ramp_start + RC_RAMP * tau:.12g}", step=f"{RC_MAX_STEP * tau:.12g}",
                        stop=f"{ramp_start + RC_STOP * tau:.12g}", max_step=f"{RC_MAX_STEP * tau:.12g}",
                        raw=raw)


def rc_step_check(run_dir, ohms=RC_OHMS, farads=RC_FARADS, low=0.0, high=1.8) -> list:
    """Delay and slew of a single-pole RC step in ngspice, rising and falling,
    against ln 2 RC and ln 9 RC."""
    if not (math.isfinite(ohms) and ohms > 0 and math.isfinite(farads) and farads > 0):
        raise ValueError(f"RC step needs R and C finite and above 0, got {ohms:g} ohm and {farads:g} F")
    tau = ohms * farads
    judged = []
    for edge in ("rise", "fall"):
        folder = Path(run_dir) / edge
        raw = ngspice.run(rc_step_deck(edge, ohms, farads, low, high), folder, "rc_step")
        settled(raw, "out", edge, low, high)
        judged.append(Judged(delay(raw, "src", "out", edge, low, high), DELAY_PER_RC * tau, "ln 2 RC"))
        judged.append(Judged(slew(raw, "out", edge, low, high), SLEW_PER_RC * tau, "ln 9 RC"))
    return judged


def elmore_check(resistances, capacitances, driver_ohms, load_farads, raw, far, source,
                 edge="rise", low=0.0, high=1.8) -> Judged:
    """First moment of the far end's step response in a raw file against the
    Elmore sum over the same ladder. The ladder runs from the source through the
    driver resistance, as fern.paths.waveform.elmore takes it."""
    expected = elmore(resistances, capacitances, driver_ohms, load_farads)
    if expected <= 0:
        raise ValueError(f"the ladder's Elmore sum is {expected:g} s, there is nothing to compare")
    settled(raw, far, edge, low, high, tolerance=MOMENT_SETTLING)
    moment = first_moment(raw, far, source=source, edge=edge, low=low, high=high)
    return Judged(moment, expected, "Elmore sum")
