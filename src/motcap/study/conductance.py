import math
from dataclasses import dataclass

PAPER = {"without_sca": 14.26, "with_sca": 8.12, "improvement": 1.76}
TOLERANCE = 0.005


class StudyError(ValueError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StudyError(f"{name} must be a positive number, not {value!r}")


def _fraction(name, value):
    _positive(name, value)
    if value >= 1:
        raise StudyError(f"{name} must be below 1, not {value!r}")


@dataclass(frozen=True)
class Integrator:
    """The integrating-phase circuit of Fig. 2(a) of the reference paper (Zhao, Mak, Law and Martins,
    Section III), capacitances in farads.

    With no load and no input capacitance it is exactly the circuit of equation (1). The load and the
    OTA's input capacitance (the paper's Cin, with the virtual-ground switches) keep the response first
    order: one pole sets the time constant and the capacitive divider sets the output's first jump.
    """
    sampling: float                       # Cs
    integrating: float                    # Cint
    load: float = 0.0                     # next stage and wiring on the output
    input: float = 0.0                    # on the virtual ground

    def __post_init__(self):
        _positive("Cs", self.sampling)
        _positive("Cint", self.integrating)
        for name, value in (("load", self.load), ("input capacitance", self.input)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise StudyError(f"{name} must be zero or positive, not {value!r}")

    @property
    def ratio(self):
        return self.sampling / self.integrating

    @property
    def feedback(self):
        return self.integrating / (self.sampling + self.input + self.integrating)

    @property
    def loaded(self):
        """Capacitance that the OTA drives: the load and Cint in series with Cs and Cin."""
        grounded = self.sampling + self.input
        return self.load + self.integrating * grounded / (grounded + self.integrating)

    @property
    def kick(self):
        """The output's distance from its final value just after the step, over the final value.

        (1 + Cs/Cint)/(Cs/Cint) in equation (1).
        """
        return 1 + self.integrating * self.feedback / self.loaded

    def time_constant(self, conductance):
        _positive("conductance", conductance)
        return self.loaded / (self.feedback * conductance)

    def output(self, t, conductance, step, assisted=None):
        """Output t seconds after a step at the far plate of Cs: equation (1), or equation (2) with the
        voltage that the SCA path sets up (assisted)."""
        final = -self.ratio * step
        start = 0.0 if assisted is None else assisted
        return start + (final - start) * (1 - self.kick * math.exp(-t / self.time_constant(conductance)))

    def error(self, t, conductance, residual=None):
        """|V(t) - V(final)| / |V(final)| after a unit step, the SCA path leaving `residual` of the step
        undone (None: no SCA path)."""
        final = -self.ratio
        assisted = None if residual is None else final * (1 - residual)
        return abs(self.output(t, conductance, 1.0, assisted) - final) / abs(final)

    def conductance(self, window, target, residual=None):
        """Least conductance that brings the error to `target` at the end of the window."""
        _positive("window", window)
        _fraction("target error", target)
        start = self.kick
        if residual is not None:
            _fraction("residual error of the SCA path", residual)
            start *= residual
        if start <= target:
            return 0.0
        return self.loaded * math.log(start / target) / (self.feedback * window)


@dataclass(frozen=True)
class Assumptions:
    """What the paper leaves implicit, with the values that reproduce its two figures."""
    window_share: float = 0.4             # integration window over t_clk
    ratio: float = 0.5                    # Cs/Cint
    target: float = 0.01                  # overall settling error
    residual: float = 0.05                # error left by the SCA path
    aux_share: float = 0.2                # auxiliary OTA's conductance over the main OTA's

    def __post_init__(self):
        _fraction("window share", self.window_share)
        _positive("Cs/Cint", self.ratio)
        _fraction("target error", self.target)
        _fraction("residual error of the SCA path", self.residual)
        if not (isinstance(self.aux_share, (int, float)) and math.isfinite(self.aux_share) and self.aux_share >= 0):
            raise StudyError(f"auxiliary share must be zero or positive, not {self.aux_share!r}")


# Where each value comes from, in the paper's Section III unless named.
SOURCES = {
    "window_share": "not stated in the paper; the one value that gives 14.26 from equation (1) at 1 %, "
                    "and under half of T_s, as a two-phase clock with non-overlap and the SCA phase leaves (Section II)",
    "ratio": "the supposition 2Cs = Cint ahead of equation (1)",
    "target": "the 1 % overall settling error of the worked example",
    "residual": "the auxiliary OTA helping settling to 5 % error in the same example",
    "aux_share": "the auxiliary OTA's extra power of 20 % of the main OTA's, counted as conductance at "
                 "the main OTA's conductance per power, so that the total is 1.2 times the main OTA's",
    "simplification": "Cin, G_O and C_O ignored, as for equation (1), and V_SCA in place at t = 0, as in equation (2)",
}


def paper_figures(assumptions=Assumptions()):
    """Total conductance in Cs/t_clk without and with the SCA path, and their ratio."""
    cell = Integrator(1.0, 1.0 / assumptions.ratio)
    window = assumptions.window_share
    without = cell.conductance(window, assumptions.target)
    with_sca = cell.conductance(window, assumptions.target, assumptions.residual) * (1 + assumptions.aux_share)
    return {"without_sca": without, "with_sca": with_sca, "improvement": without / with_sca}


def misses(figures, tolerance=TOLERANCE):
    """The two conductance figures that differ from the paper's by more than the tolerance."""
    return [name for name in ("without_sca", "with_sca") if abs(figures[name] - PAPER[name]) > tolerance]


def design_figures(cell, window, assumptions=Assumptions()):
    """Our integrator's needs in siemens: without assistance, and the main OTA's and the total with it."""
    main = cell.conductance(window, assumptions.target, assumptions.residual)
    return {
        "without_sca": cell.conductance(window, assumptions.target),
        "main_with_sca": main,
        "total_with_sca": main * (1 + assumptions.aux_share),
    }
