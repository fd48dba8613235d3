import math
from dataclasses import dataclass, field

DROPOUT_LIMIT = 0.150        # V, the specification's dropout row
IQ_LIMIT = 10e-6             # A, the specification's iq row

# own limits of the budgets
FILTER_OFFSET_LIMIT = 0.005  # V; a twentieth of the dropout, so the 20 % goal keeps its room
# V; what the precharge leaves on VC2 decays only with the string's time constant (minutes at
# ss_cold), so it takes its share of the offset budget and not of the 5 % start-up window
SWITCH_RESIDUAL_LIMIT = FILTER_OFFSET_LIMIT / 2
PSR_1K_LIMIT_DB = -30.0
PSR_MARGIN_DB = 6.0          # the filter alone must beat the psr_1k row by this much
HEADROOM_MARGIN = 0.0        # V, the sinks must stay saturated
# dB; the core as drawn, at every corner and load, must beat the psr_1k row by this much,
# which mismatch, the compensation and the layout's parasitics may take
PSR_CORE_MARGIN_DB = 3.0
PSR_CORE_LIMIT_DB = PSR_1K_LIMIT_DB - PSR_CORE_MARGIN_DB
# A; the least bias current of the core as drawn. The control current and so gm7, the loop
# gain and M8's leakage bound scale with it, and the first sizes were taken at 0.5 uA; below
# half of that the sizing no longer describes the block.
BIAS_FLOOR = 0.25e-6
LEAK_FRACTION = 0.5          # M8's leakage against the control current at no load
# the core's loop and load step, each with a margin for the extracted cell
PHASE_MARGIN_LIMIT = 50.0    # degrees; the specification's phase_margin row is 45
UNDERSHOOT_LIMIT = 0.050     # V; the specification's undershoot row is 60 mV
# V peak to peak over the last 5 us of the step run, 20 us after the release; a fast path
# that trips again on its own ring limit-cycles, and the core at rest rings by far less
RINGING_LIMIT = 0.002


def filter_corner_limit(limit_db=PSR_1K_LIMIT_DB, margin_db=PSR_MARGIN_DB, frequency=1e3):
    """Highest first-order corner that still attenuates by the PSR row plus margin at frequency."""
    attenuation = 10 ** (-(limit_db - margin_db) / 20)
    return frequency / math.sqrt(attenuation ** 2 - 1)


@dataclass
class Row:
    corner: str
    value: float
    detail: dict = field(default_factory=dict)


@dataclass
class Budget:
    """One budget figure over corners, held to a bound on one side."""
    name: str
    unit: str
    limit: float
    sense: str          # "max": value <= limit; "min": value >= limit
    rows: list
    scale: float = 1.0  # printed value = value / scale

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise ValueError(f"budget {self.name}: sense {self.sense!r} is not max or min")

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return value <= self.limit if self.sense == "max" else value >= self.limit

    def worst(self):
        if not self.rows:
            raise ValueError(f"budget {self.name} has no rows")
        pick = max if self.sense == "max" else min
        return pick(self.rows, key=lambda row: row.value)

    def met(self):
        return all(self.holds(row.value) for row in self.rows) and bool(self.rows)


def filter_offset(node_current, resistance):
    """DC shift of the filter node: leakage of the node through the pseudo-resistor string."""
    if node_current < 0 or resistance <= 0:
        raise ValueError(f"node current {node_current} A and resistance {resistance} ohm "
                         "must be positive")
    return node_current * resistance


def filter_total_offset(node_current, resistance, residual):
    """Leakage offset and what the precharge left on VC2, both taken as adding up."""
    if not math.isfinite(residual):
        raise ValueError(f"precharge residual {residual} V is not a number")
    return filter_offset(node_current, resistance) + abs(residual)


def filter_corner(resistance, capacitance):
    if resistance <= 0 or capacitance <= 0:
        raise ValueError(f"resistance {resistance} and capacitance {capacitance} must be positive")
    return 1.0 / (2 * math.pi * resistance * capacitance)


def pass_headroom(vdd, vsg8, vsg9, vsink):
    """What is left for the sink of M7 once M8 and M9 have their gate voltages."""
    return vdd - vsg8 - vsg9 - vsink


def least_pass_width(current, current_per_um):
    """Least M8 width for a current when each um carries current_per_um."""
    if current_per_um <= 0:
        raise ValueError(f"M8 carries {current_per_um} A/um; no width can carry {current} A")
    return current / current_per_um


def greatest_pass_width(control_current, leakage_per_um, fraction=LEAK_FRACTION):
    """Greatest M8 width whose leakage at VSG = 0 stays below fraction of the control current."""
    if leakage_per_um <= 0:
        raise ValueError(f"M8 leaks {leakage_per_um} A/um; the leakage probe gave no current")
    return fraction * control_current / leakage_per_um


def iq_table(branches):
    """For each branch its highest current over corners and that corner; the sum of the highest.

    branches maps a branch to {corner: current}.
    """
    table = {}
    for branch, by_corner in branches.items():
        if not by_corner:
            raise ValueError(f"branch {branch} has no corner")
        for corner, current in by_corner.items():
            if not math.isfinite(current) or current < 0:
                raise ValueError(f"branch {branch}: {current} A at {corner} is not a current")
        corner = max(by_corner, key=by_corner.get)
        table[branch] = (corner, by_corner[corner])
    return table, sum(current for _, current in table.values())
