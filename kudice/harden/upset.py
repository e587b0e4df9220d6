from dataclasses import dataclass, field, replace

from .strike import BENCH, CAPTURE_PHASE, Case, Strike, StrikeError, delivered, early_offset, reference_run, strike_run

# a storage or series-stack net that survives a charge survives every smaller one, so its ladder is coarse
LADDER_FC = (15, 30, 45, 200)
GLITCH_FC = 45
# a clock net can fail in a narrow window of charge, so its ladder has 2.5 fC steps up to the glitch charge
CLOCK_LADDER_FC = tuple(2.5 * step for step in range(1, 19)) + (200,)
# the kit's flip-flop needs only its least critical charge: one ladder for all its cases, rung by rung
KIT_LADDER_FC = (2.5, 5, 7.5, 10, 15, 20, 30, 45, 90, 200)
RESOLUTION_FC = 0.5
MISS_FC = 45


class SearchError(StrikeError):
    pass


def bisection_steps(width):
    """The fixed count of halvings that brings an interval of width fC to RESOLUTION_FC or less."""
    steps = 0
    while width > RESOLUTION_FC:
        width /= 2
        steps += 1
    return steps


def widest(ladder):
    return max(high - low for low, high in zip((0,) + tuple(ladder), ladder))


# the widest interval of any ladder is 155 fC, from 45 to 200 fC, which nine halvings bring to 0.30 fC
BISECTION_STEPS = max(bisection_steps(widest(ladder)) for ladder in (LADDER_FC, CLOCK_LADDER_FC, KIT_LADDER_FC))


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
    left: int = 0
    stage: str = "ladder"
    # the rung that a case of a shared ladder survived where the ladder stopped
    survived: float | None = None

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

    # a search is a group of one case in the bench's rounds, as a shared ladder is a group of several
    @property
    def searches(self):
        return [self]

    def requests(self):
        return [] if self.done else [(self, self.wanted())]

    def take_for(self, search, charges, outcomes):
        self.take(charges, outcomes)

    def after_round(self):
        pass

    def take(self, charges, outcomes):
        for charge, outcome in zip(charges, outcomes):
            self.outcomes[charge] = outcome
        if self.stage == "ladder":
            self.after_ladder()
        elif self.stage == "bisection":
            charge = charges[0]
            self.steps += 1
            self.left -= 1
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
        self.bisect(below[-1] if below else 0.0, lowest)

    def bisect(self, low, high):
        """Bisection between a survived charge and an upsetting one, in the fixed count of steps of its width."""
        self.low, self.high = low, high
        self.left = bisection_steps(high - low)
        self.stage = "bisection"
        self.settle()

    def settle(self):
        if self.left > 0:
            return
        if self.high - self.low > RESOLUTION_FC:
            raise SearchError(f"{self.case}: bisection still {self.high - self.low:g} fC wide after {self.steps} steps")
        self.stage = "done"

    @property
    def qcrit(self):
        """The middle of the last interval, so within half of RESOLUTION_FC; None where no charge run upsets.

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


class SharedLadder:
    """The cases of one cell on one ladder, rung by rung: every case runs a rung in the same round, the ladder stops
    at the first rung at which any case upsets, and only the cases that upset there are bisected."""

    def __init__(self, cases, ladder=KIT_LADDER_FC):
        self.ladder = tuple(ladder)
        self.searches = [Search(case, self.ladder) for case in cases]
        self.rung = 0
        self.stopped = None

    @property
    def done(self):
        return all(search.done for search in self.searches)

    def requests(self):
        if self.stopped is None:
            return [(search, [self.ladder[self.rung]]) for search in self.searches]
        return [(search, search.wanted()) for search in self.searches if not search.done]

    def take_for(self, search, charges, outcomes):
        if self.stopped is not None:
            search.take(charges, outcomes)
            return
        if charges != [self.ladder[self.rung]]:
            raise SearchError(f"{search.case}: ran {charges} on the shared ladder at its rung {self.ladder[self.rung]:g} fC")
        search.outcomes[charges[0]] = outcomes[0]

    def after_round(self):
        """Once every case has run the rung: stop at it if any upset or it is the last, or go on to the next."""
        if self.stopped is not None or not self.searches:
            return
        charge = self.ladder[self.rung]
        missing = [str(search.case) for search in self.searches if charge not in search.outcomes]
        if missing:
            raise SearchError(f"{missing[0]}: no run at the shared rung {charge:g} fC")
        upset = [search for search in self.searches if search.outcomes[charge].upset]
        if not upset and self.rung + 1 < len(self.ladder):
            self.rung += 1
            return
        self.stopped = charge
        below = self.ladder[self.rung - 1] if self.rung else 0.0
        for search in self.searches:
            if search in upset:
                search.bisect(below, charge)
            else:
                search.survived, search.stage = charge, "done"


@dataclass
class Plan:
    """What the bench strikes: the searches, the cases that the diffusion rule leaves out, the reference levels and,
    for the cells struck early in the master's hold phase, when their clock branches switch after the capture."""
    searches: list
    skipped: list
    levels: dict
    switch: dict = field(default_factory=dict)


def phases_of(cell):
    return sorted({phase for net in cell.struck for phase in cell.phases(net)})


def early_nets(cell):
    """The nets that the latch holding while CLK is high owns: struck again right after a capture."""
    return sorted(net for net in cell.struck if cell.owners.get(net) and cell.hold[cell.owners[net]] == "high")


def references(cells, pool, header, vdd, settings=BENCH, early=()):
    """({(cell, value, phase): (holds, levels)}, {(cell, value): switch ns}) from the runs without a strike; the cells
    named in early also run the capture, which gives the levels of every early phase."""
    keys = [(cell, value, phase) for cell in cells for value in (1, 0) for phase in phases_of(cell)]
    keys += [(cell, value, CAPTURE_PHASE) for cell in cells if cell.name in early and settings.early_ps for value in (1, 0)]
    found = pool.run_all([reference_run(cell, value, phase, header, vdd, settings) for cell, value, phase in keys])
    levels, switch = {}, {}
    for (cell, value, phase), result in zip(keys, found):
        if phase == CAPTURE_PHASE:
            switch[(cell.name, value)] = result["switch"]
            levels.update({(cell.name, value, early): taken for early, taken in result["levels"].items()})
        else:
            levels[(cell.name, value, phase)] = result["levels"]
    return levels, switch


def cases_of(cell, levels, settings=None):
    """(cases, skipped): every net at both stored values in each phase in which it is struck, where the net has the
    diffusion that collects charge of the sense its level needs; skipped holds (case, level) of the others. Where
    settings are given, the nets of the latch holding while CLK is high are also struck in every early phase."""
    cases, skipped = [], []
    early = set(early_nets(cell)) if settings else set()
    for net in sorted(cell.struck):
        for value in (1, 0):
            for phase in list(cell.phases(net)) + (settings.early if net in early else []):
                case = Case(cell.name, net, value, phase)
                holds = levels[(cell.name, value, phase)][0][net]
                if cell.sense(net, holds):
                    cases.append(case)
                else:
                    skipped.append((case, holds))
    return cases, skipped


# the most transients that one start of ngspice runs: fewer where a round has too few to keep every worker busy
TRANSIENTS_PER_RUN = 12


def batched(cells, jobs, levels, header, vdd, settings, scale, workers):
    """(key, strike lists, run) for jobs of (cell name, value, phase, strikes), key being the job's first three: the
    jobs of one cell, value and phase share starts of ngspice, at most TRANSIENTS_PER_RUN each, and fewer where the
    round would otherwise leave workers idle."""
    size = max(1, min(TRANSIENTS_PER_RUN, -(-len(jobs) // max(1, workers))))
    groups = {}
    for job in jobs:
        groups.setdefault(job[:3], []).append(job[3])
    runs = []
    for (name, value, phase), transients in groups.items():
        reference = levels[(name, value, phase)][1]
        for start in range(0, len(transients), size):
            chunk = transients[start:start + size]
            runs.append(((name, value, phase), chunk, strike_run(cells[name], value, phase, chunk, reference, header, vdd,
                                                                  settings, scale)))
    return runs


def outcomes_of(pool, runs):
    """{(cell name, value, phase, strikes as a tuple): outcome} of the runs that batched() gives, every source's
    charge held to its request."""
    found = pool.run_all([run for _, _, run in runs])
    outcomes = {}
    for (key, transients, run), result in zip(runs, found):
        if len(result["strikes"]) != len(transients):
            raise SearchError(f"{run.where}: {len(result['strikes'])} transients judged of {len(transients)}")
        for strikes, each in zip(transients, result["strikes"]):
            delivered(each, strikes, run.where)
            outcomes[key + (tuple(strikes),)] = each["outcome"]
    return outcomes


def strike_all(cells, pool, header, vdd, settings=BENCH, scale=1.0, only=None, shared=()):
    """Searches of every case of every cell, each round of runs in one batch of the pool. The cells named in shared
    run all their cases on the kit's shared ladder; the others are also struck early in the master's hold phase."""
    early = [cell.name for cell in cells if cell.name not in shared and early_nets(cell) and settings.early_ps]
    levels, switch = references(cells, pool, header, vdd, settings, early)
    settings = replace(settings, switch=tuple(sorted(switch.items())))
    by_name = {cell.name: cell for cell in cells}
    groups, skipped = [], []
    for cell in cells:
        cases, left = cases_of(cell, levels, settings if cell.name in early else None)
        skipped += left
        cases = [case for case in cases if only is None or only(case)]
        if cell.name in shared:
            groups.append(SharedLadder(cases))
        else:
            groups += [Search(case, CLOCK_LADDER_FC if case.node in cell.clocks else LADDER_FC) for case in cases]
    rounds = 0
    while not all(group.done for group in groups):
        rounds += 1
        if rounds > 2 + len(KIT_LADDER_FC) + BISECTION_STEPS:
            raise SearchError(f"the searches did not finish in {rounds - 1} rounds")
        wanted = [(group, search, charges) for group in groups for search, charges in group.requests()]
        jobs, keys = [], []
        for _, search, charges in wanted:
            case = search.case
            holds = levels[(case.cell, case.value, case.phase)][0]
            strikes = [Strike(case.node, charge, holds[case.node]) for charge in charges]
            jobs += [(case.cell, case.value, case.phase, [strike]) for strike in strikes]
            keys.append([(case.cell, case.value, case.phase, (strike,)) for strike in strikes])
        outcomes = outcomes_of(pool, batched(by_name, jobs, levels, header, vdd, settings, scale, getattr(pool, "workers", 1)))
        for (group, search, charges), taken in zip(wanted, keys):
            if charges:
                group.take_for(search, charges, [outcomes[key] for key in taken])
        for group in groups:
            group.after_round()
    return Plan([search for group in groups for search in group.searches], skipped, levels, switch)


def pair_strikes(cell, pairs, charges, pool, header, vdd):
    """Both nodes of each pair struck at once with each charge, at both stored values, in the hold phase of their
    latch; a pair with a node that cannot be struck in the sense of its level is left out and named."""
    levels, _ = references([cell], pool, header, vdd)
    cases, jobs, skipped = [], [], []
    for first, second in pairs:
        phases = set(cell.phases(first)) & set(cell.phases(second))
        if len(phases) != 1:
            raise SearchError(f"{cell.name}: {first} and {second} are not held in one phase")
        phase = phases.pop()
        for value in (1, 0):
            holds = levels[(cell.name, value, phase)][0]
            case = Case(cell.name, f"{first}+{second}", value, phase)
            if not all(cell.sense(node, holds[node]) for node in (first, second)):
                skipped.append(case)
                continue
            for charge in charges:
                strikes = [Strike(node, charge, holds[node]) for node in (first, second)]
                cases.append(((case, charge), (cell.name, value, phase, tuple(strikes))))
                jobs.append((cell.name, value, phase, strikes))
    outcomes = outcomes_of(pool, batched({cell.name: cell}, jobs, levels, header, vdd, BENCH, 1.0, getattr(pool, "workers", 1)))
    return [(case, outcomes[key]) for case, key in cases], skipped


def shown(value):
    return f"{value:.2f}"


def report(plan, cell, reference):
    """The bench's lines: per case and over each cell, a line for each case that the diffusion rule leaves out, and
    a miss line for every failure at or below MISS_FC."""
    lines = []
    searches = plan.searches
    own = [search for search in searches if search.case.cell == cell]
    ref = [search for search in searches if search.case.cell == reference]
    for case, holds in plan.skipped:
        kind = "n+" if holds else "p+"
        lines.append(f"no case: {case}: the net holds {holds} and has no {kind} diffusion, so no particle strikes it "
                     f"{'downward' if holds else 'upward'}")
    for prefix, group in (("", own), ("ref_", ref)):
        for search in group:
            qcrit = search.qcrit
            if qcrit is not None:
                lines.append(f"{prefix}qcrit_fc = {shown(qcrit)} ({search.case}: {search.outcomes[search.high].said()})")
            elif search.survived is not None and search.survived != search.ladder[-1]:
                lines.append(f"{prefix}survived_fc = {shown(search.survived)} ({search.case}, the rung at which the shared ladder stopped)")
            else:
                lines.append(f"{prefix}qcrit_fc = {shown(search.ladder[-1])} ({search.case}, survives every charge "
                             f"of the ladder, so {search.ladder[-1]:g} fC or more)")
    glitches = []
    # Q is still moving when an early strike falls, so only the strikes at the bench's strike time give a glitch
    for search in own:
        if early_offset(search.case.phase) is not None:
            continue
        glitch = search.glitch_ps
        if glitch is not None:
            glitches.append(glitch)
            lines.append(f"q_glitch_ps = {shown(glitch)} ({search.case}, {GLITCH_FC} fC)")
    for name, group in (("qcrit_min_fc", own), ("ref_qcrit_min_fc", ref)):
        if not group:
            raise SearchError(f"no case of {cell if name == 'qcrit_min_fc' else reference} was struck")
        figures = [(search.ladder[-1] if search.qcrit is None else search.qcrit, search) for search in group]
        least = min(figure for figure, _ in figures)
        at = [search.case for figure, search in figures if figure == least]
        lines.append(f"{name} = {shown(least)}")
        lines.append(f"{name} at: {at[0]}" + (f", and {len(at) - 1} other case{'s' if len(at) > 2 else ''}" if len(at) > 1 else ""))
    if glitches:
        lines.append(f"q_glitch_max_ps = {shown(max(glitches))}")
    for search in own + ref:
        kinds = {}
        for charge, outcome in search.failures:
            kinds.setdefault(outcome.said(), []).append(f"{charge:g}")
        for said, charges in kinds.items():
            lines.append(f"miss: {search.case}: {said} after {', '.join(charges)} fC")
    return lines
