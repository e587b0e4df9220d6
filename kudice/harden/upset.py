from dataclasses import dataclass, field

from .strike import Case, Strike, StrikeError, delivered, reference_run, strike_run

LADDER_FC = (5, 10, 15, 20, 25, 30, 35, 40, 45, 60, 90, 135, 200)
GLITCH_FC = 45
# a clock net can fail in a narrow window of charge, so its ladder has 2.5 fC steps up to the glitch charge
CLOCK_LADDER_FC = tuple(sorted(set(LADDER_FC) | {2.5 * step for step in range(1, 19)}))
RESOLUTION_FC = 0.5
MISS_FC = 45
# the widest interval of the ladder is 65 fC, which eight halvings bring to 0.25 fC
BISECTION_STEPS = 8


class SearchError(StrikeError):
    pass


@dataclass
class Search:
    """The critical charge of one case: a fixed ladder of charges, then bisection inside the lowest failing
    interval, since a clock node can upset at a low charge, recover at a higher one and upset again."""
    case: Case
    ladder: tuple = LADDER_FC
    outcomes: dict = field(default_factory=dict)
    low: float = 0.0
    high: float | None = None
    steps: int = 0
    stage: str = "ladder"

    def wanted(self):
        if self.stage == "ladder":
            # the rungs up to the glitch charge first, and the upper ones only where none of those upset
            first = not self.outcomes
            return [charge for charge in self.ladder if (charge <= GLITCH_FC) == first and charge not in self.outcomes]
        if self.stage == "bisection":
            return [round((self.low + self.high) / 2, 6)]
        return []

    @property
    def done(self):
        return self.stage == "done"

    def take(self, charges, outcomes):
        for charge, outcome in zip(charges, outcomes):
            self.outcomes[charge] = outcome
        if self.stage == "ladder":
            self.after_ladder()
        elif self.stage == "bisection":
            charge = charges[0]
            self.steps += 1
            if outcomes[0].upset:
                self.high = charge
            else:
                self.low = charge
            self.settle()

    def after_ladder(self):
        upset = [charge for charge in self.ladder if charge in self.outcomes and self.outcomes[charge].upset]
        if not upset:
            if all(charge in self.outcomes for charge in self.ladder):
                self.stage = "done"
            return
        lowest = upset[0]
        below = [charge for charge in self.ladder if charge < lowest]
        missing = [charge for charge in below if charge not in self.outcomes]
        if missing:
            raise SearchError(f"{self.case}: rungs {missing} of the ladder were not run below the upset at {lowest:g} fC")
        self.low, self.high = (below[-1] if below else 0.0), lowest
        self.stage = "bisection"
        self.settle()

    def settle(self):
        if self.high - self.low <= RESOLUTION_FC:
            self.stage = "done"
        elif self.steps >= BISECTION_STEPS:
            raise SearchError(f"{self.case}: bisection still {self.high - self.low:g} fC wide after {self.steps} steps")

    @property
    def qcrit(self):
        """The middle of the last interval, so within half of RESOLUTION_FC; None where the whole ladder is survived.

        The middle, not an end: 45 fC is a rung, so the last interval never holds it inside, and its middle lies on
        the same side of 45 fC as the true figure whichever way the row is bounded."""
        if not self.done:
            raise SearchError(f"{self.case}: the search is not finished")
        return None if self.high is None else round((self.low + self.high) / 2, 6)

    @property
    def failures(self):
        """Charges at or below MISS_FC that upset, with what each did."""
        return [(charge, outcome) for charge, outcome in sorted(self.outcomes.items()) if charge <= MISS_FC and outcome.upset]

    @property
    def glitch_ps(self):
        """Time that Q spends half the supply away from its value after the glitch charge, where Q recovers."""
        outcome = self.outcomes.get(GLITCH_FC)
        if outcome is None:
            raise SearchError(f"{self.case}: no run at {GLITCH_FC} fC")
        return outcome.glitch_ps if outcome.recovered else None


def cases_of(cell):
    return [Case(cell.name, net, value, phase) for net in sorted(cell.struck) for value in (1, 0) for phase in cell.phases(net)]


def references(cells, pool, header, vdd):
    """{(cell, value): (holds, levels)} from the runs without a strike."""
    keys = [(cell, value) for cell in cells for value in (1, 0)]
    found = pool.run_all([reference_run(cell, value, header, vdd) for cell, value in keys])
    return {(cell.name, value): result["levels"] for (cell, value), result in zip(keys, found)}


def outcomes_of(pool, runs):
    """The outcome of each (strikes, run), every source's charge held to its request."""
    found = pool.run_all([run for _, run in runs])
    for (strikes, run), result in zip(runs, found):
        delivered(result, strikes, run.where)
    return [result["outcome"] for result in found]


def strike_all(cells, pool, header, vdd, scale=1.0, only=None):
    """Searches of every case of every cell, each round of runs in one batch of the pool."""
    levels = references(cells, pool, header, vdd)
    by_name = {cell.name: cell for cell in cells}
    searches = [Search(case, CLOCK_LADDER_FC if case.node in by_name[case.cell].clocks else LADDER_FC)
                for cell in cells for case in cases_of(cell) if only is None or only(case)]
    rounds = 0
    while not all(search.done for search in searches):
        rounds += 1
        if rounds > 2 + BISECTION_STEPS:
            raise SearchError(f"the searches did not finish in {rounds - 1} rounds")
        wanted = [(search, search.wanted()) for search in searches]
        runs = []
        for search, charges in wanted:
            case = search.case
            holds, reference = levels[(case.cell, case.value)]
            for charge in charges:
                strikes = [Strike(case.node, charge, holds[case.phase][case.node])]
                runs.append((strikes, strike_run(by_name[case.cell], case, strikes, reference, header, vdd, scale)))
        outcomes = iter(outcomes_of(pool, runs))
        for search, charges in wanted:
            if charges:
                search.take(charges, [next(outcomes) for _ in charges])
    return searches, levels


def pair_strikes(cell, pairs, charge, pool, header, vdd):
    """Both nodes of each pair struck at once with charge, at both stored values, in the hold phase of their latch."""
    levels = references([cell], pool, header, vdd)
    cases, runs = [], []
    for first, second in pairs:
        phases = set(cell.phases(first)) & set(cell.phases(second))
        if len(phases) != 1:
            raise SearchError(f"{cell.name}: {first} and {second} are not held in one phase")
        phase = phases.pop()
        for value in (1, 0):
            holds, reference = levels[(cell.name, value)]
            strikes = [Strike(node, charge, holds[phase][node]) for node in (first, second)]
            case = Case(cell.name, f"{first}+{second}", value, phase)
            cases.append(case)
            runs.append((strikes, strike_run(cell, case, strikes, reference, header, vdd)))
    return list(zip(cases, outcomes_of(pool, runs)))


def shown(value):
    return f"{value:.2f}"


def report(searches, cell, reference):
    """The bench's lines: per case and over each cell, and a miss line for every failure at or below MISS_FC."""
    lines = []
    own = [search for search in searches if search.case.cell == cell]
    ref = [search for search in searches if search.case.cell == reference]
    for prefix, group in (("", own), ("ref_", ref)):
        for search in group:
            qcrit = search.qcrit
            tail = ", survives every charge of the ladder" if qcrit is None else f": {search.outcomes[search.high].said()}"
            lines.append(f"{prefix}qcrit_fc = {shown(LADDER_FC[-1] if qcrit is None else qcrit)} ({search.case}{tail})")
    glitches = []
    for search in own:
        glitch = search.glitch_ps
        if glitch is not None:
            glitches.append(glitch)
            lines.append(f"q_glitch_ps = {shown(glitch)} ({search.case}, {GLITCH_FC} fC)")
    for name, group in (("qcrit_min_fc", own), ("ref_qcrit_min_fc", ref)):
        if not group:
            raise SearchError(f"no case of {cell if name == 'qcrit_min_fc' else reference} was struck")
        least = min(LADDER_FC[-1] if search.qcrit is None else search.qcrit for search in group)
        lines.append(f"{name} = {shown(least)}")
    if glitches:
        lines.append(f"q_glitch_max_ps = {shown(max(glitches))}")
    for search in own + ref:
        kinds = {}
        for charge, outcome in search.failures:
            kinds.setdefault(outcome.said(), []).append(f"{charge:g}")
        for said, charges in kinds.items():
            lines.append(f"miss: {search.case}: {said} after {', '.join(charges)} fC")
    return lines
