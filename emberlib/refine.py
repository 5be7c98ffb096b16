"""Index refinement: check points between grid points, and the points a table gains where they miss."""

import math
from dataclasses import dataclass, field

from . import EmberError

MAX_ROUNDS = 4
DELAY_HALF_PERCENT = 2.5
DELAY_HALF_NS = 0.001
CONSTRAINT_HALF_NS = 0.0025
DIGITS = 5


class RefineError(EmberError):
    pass


def midpoint(low, high):
    """The midpoint of an interval in the square root of the index, rounded to five significant digits (more
    where five would land on an end)."""
    if not 0 < low < high:
        raise RefineError(f"interval {low:g} to {high:g} is not positive and rising")
    value = ((math.sqrt(low) + math.sqrt(high)) / 2) ** 2
    for digits in range(DIGITS, 16):
        rounded = float(f"{value:.{digits}g}")
        if low < rounded < high:
            return rounded
    raise RefineError(f"interval {low!r} to {high!r} has no point between its ends")


def delay_limit(value):
    """Half the specification's bound for delay and slew (library units, ns): 2.5% or 1 ps, the larger."""
    return max(DELAY_HALF_PERCENT / 100 * abs(value), DELAY_HALF_NS)


def constraint_limit(value):
    """Half the specification's bound for constraints: 2.5 ps."""
    return CONSTRAINT_HALF_NS


def _segment(index, value):
    """Lower end of the interval that holds `value`, clamped to the first and last, as OpenSTA looks it up."""
    if len(index) < 2:
        return 0
    for number in range(len(index) - 2, -1, -1):
        if value >= index[number]:
            return number
    return 0


def interpolate(index_1, index_2, values, first, second=None):
    """A table read as OpenSTA reads it: bilinear inside the grid and linear beyond its ends.

    `values` holds a row per index_1 point; a table with no index_2 has one value a row.
    """
    if len(values) != len(index_1) or any(len(row) != (len(index_2) if index_2 else 1) for row in values):
        raise RefineError(f"a table of {len(values)} rows does not fit index_1 of {len(index_1)} and index_2 of "
                          f"{len(index_2) if index_2 else 'none'}")

    def share(index, value, number):
        return 0.0 if len(index) < 2 else (value - index[number]) / (index[number + 1] - index[number])

    row = _segment(index_1, first)
    along = share(index_1, first, row)
    rows = [row, min(row + 1, len(index_1) - 1)]
    if not index_2:
        return (1 - along) * values[rows[0]][0] + along * values[rows[1]][0]
    column = _segment(index_2, second)
    across = share(index_2, second, column)
    columns = [column, min(column + 1, len(index_2) - 1)]
    return ((1 - along) * (1 - across) * values[rows[0]][columns[0]] + along * (1 - across) * values[rows[1]][columns[0]]
            + (1 - along) * across * values[rows[0]][columns[1]] + along * across * values[rows[1]][columns[1]])


@dataclass(frozen=True)
class CheckSet:
    """Which check points a round simulates. `lines` names the grid lines of the other axis on which an axis's
    interval midpoints are checked: "all", "ends" (first and last) or "none"; `centres` adds every cell centre."""
    name: str
    lines: str
    centres: bool

    def on(self, index):
        return {"all": list(index), "ends": sorted({index[0], index[-1]}), "none": []}[self.lines]


DENSE = CheckSet("dense", "all", True)
DELAY_PRODUCTION = CheckSet("production", "ends", False)
CONSTRAINT_PRODUCTION = CheckSet("production", "all", False)


@dataclass(frozen=True)
class Bound:
    """A value known only to lie from `low` to `high` (an open end is an infinity), as two trials place a
    constraint against the band around its interpolation."""
    low: float
    high: float


def exact(tables):
    return all(not isinstance(value, Bound) for value in tables.values())


def intervals(index):
    return set() if index is None else {(low, high) for low, high in zip(index, index[1:])}


@dataclass
class Miss:
    point: tuple
    table: str
    error: float
    share: float


@dataclass
class Refinement:
    """The refined index of one timing group (every table of an arc, or both tables of a constraint group).

    Each pass simulates the grid and the check points of the intervals that are open (every interval at first,
    then the halves of those split), compares each check point with the bilinear interpolation of every table,
    and splits an interval at its midpoint where one of its own check points misses by more than `limit` (half
    the specification's bound). A cell centre that misses while neither of its intervals splits first has its
    own axis midpoints simulated, and the axis whose midpoints miss by the larger share of the limit is split,
    both on a tie. At most MAX_ROUNDS rounds split; a miss after the last one fails the group.
    """
    name: str
    kit_1: list
    kit_2: list
    checks: CheckSet
    limit: object
    start: tuple = None
    index: list = None
    open: list = None
    values: dict = field(default_factory=dict)
    followup: set = field(default_factory=set)
    rounds: int = 0
    passes: int = 0
    status: str = "open"
    log: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def __post_init__(self):
        self.kit_1 = list(self.kit_1)
        self.kit_2 = None if self.kit_2 is None else list(self.kit_2)
        first, second = self.start or (self.kit_1, self.kit_2)
        if (second is None) != (self.kit_2 is None) or not set(self.kit_1) <= set(first) or \
                (second is not None and not set(self.kit_2) <= set(second)):
            raise RefineError(f"{self.name}: the index to start from does not hold the kit's points")
        # a refinement from a committed index checks every interval of it once more
        self.index = [sorted(first), None if second is None else sorted(second)]
        self.open = [intervals(self.index[0]), intervals(self.index[1])]

    @property
    def done(self):
        return self.status != "open"

    def grid_points(self):
        first, second = self.index
        return [(x, y) for x in first for y in (second if second is not None else [None])]

    def kit_points(self):
        return [(x, y) for x in self.kit_1 for y in (self.kit_2 if self.kit_2 is not None else [None])]

    def check_points(self):
        first, second = self.index
        points = []
        lines = self.checks.on(second) if second is not None else [None]
        for low, high in sorted(self.open[0]):
            points += [(midpoint(low, high), y) for y in lines]
        if second is not None:
            for low, high in sorted(self.open[1]):
                points += [(x, midpoint(low, high)) for x in self.checks.on(first)]
            if self.checks.centres:
                for across in intervals(first):
                    for along in intervals(second):
                        if across in self.open[0] or along in self.open[1]:
                            points.append((midpoint(*across), midpoint(*along)))
        return list(dict.fromkeys(points))

    def needed(self):
        if self.done:
            return []
        grid = self.grid_points()
        wanted = grid + self.check_points() + sorted(self.followup)
        # a point that was only placed in its band needs its value once it joins the grid
        return [point for point in dict.fromkeys(wanted)
                if point not in self.values or (point in grid and not exact(self.values[point]))]

    def supply(self, values):
        for point, tables in values.items():
            self.values[point] = dict(tables)

    def tables(self):
        """Every table on the current grid: {name: rows}."""
        first, second = self.index
        columns = second if second is not None else [None]
        names = set(self.values[(first[0], columns[0])])
        grid = {}
        for name in sorted(names):
            try:
                grid[name] = [[self.values[(x, y)][name] for y in columns] for x in first]
            except KeyError:
                raise RefineError(f"{self.name}: table {name} is not simulated at every grid point") from None
            if any(isinstance(value, Bound) for row in grid[name] for value in row):
                raise RefineError(f"{self.name}: table {name} has a grid point whose value was not found")
        return grid

    def errors(self, points, grid):
        """Every table's miss against the interpolation at each point: {point: [Miss]}."""
        first, second = self.index
        found = {}
        for point in points:
            found[point] = []
            for name, rows in grid.items():
                if name not in self.values[point]:
                    continue
                simulated = self.values[point][name]
                expected = interpolate(first, second, rows, *point)
                if isinstance(simulated, Bound):
                    limit = self.limit(expected)
                    if simulated.low > expected + limit:
                        error = simulated.low - expected
                    elif simulated.high < expected - limit:
                        error = simulated.high - expected
                    else:
                        # inside the band: within the limit, by how much is not known
                        found[point].append(Miss(point, name, None, None))
                        continue
                    found[point].append(Miss(point, name, error, abs(error) / limit))
                    continue
                error = simulated - expected
                found[point].append(Miss(point, name, error, abs(error) / self.limit(simulated)))
        return found

    def step(self):
        """Judge one pass once every needed point is known: split, finish or fail."""
        if self.done:
            return
        missing = self.needed()
        if missing:
            raise RefineError(f"{self.name}: {len(missing)} points are not simulated yet, for example {missing[0]}")
        first, second = self.index
        grid = self.tables()
        checked = self.check_points() + sorted(self.followup)
        errors = self.errors(checked, grid)
        worst = {point: max((miss.share for miss in found if miss.share is not None), default=0.0)
                 for point, found in errors.items()}
        axis_points = {0: {}, 1: {}}
        for point in checked:
            x, y = point
            if x not in first and (second is None or y in second):
                axis_points[0].setdefault(self._interval(first, x), []).append(point)
            elif second is not None and x in first and y not in second:
                axis_points[1].setdefault(self._interval(second, y), []).append(point)
        splits = [{interval for interval, points in axis_points[axis].items() if interval in self.open[axis]
                   and any(worst[point] > 1 for point in points)} for axis in (0, 1)]

        # a missing centre whose intervals do not split: compare its own axis midpoints
        centres = [point for point in checked if second is not None and point[0] not in first
                   and point[1] not in second and worst[point] > 1]
        decisions, wanted = [], set()
        for x, y in centres:
            across, along = self._interval(first, x), self._interval(second, y)
            if across in splits[0] or along in splits[1]:
                continue
            own = [[(x, along[0]), (x, along[1])], [(across[0], y), (across[1], y)]]
            unknown = [point for points in own for point in points if point not in self.values]
            if unknown:
                wanted.update(unknown)
                continue
            decisions.append((across, along, own))
        if wanted:
            self.followup |= wanted
            return
        for across, along, own in decisions:
            shares = [max(worst.get(point, self._worst(point, grid)) for point in points) for points in own]
            if shares[0] >= shares[1]:
                splits[0].add(across)
            if shares[1] >= shares[0]:
                splits[1].add(along)
        self.passes += 1
        self.misses = sorted((miss for found in errors.values() for miss in found
                              if miss.share is not None and miss.share > 1), key=lambda miss: -miss.share)
        added = [sorted(midpoint(*interval) for interval in splits[axis]) for axis in (0, 1)]
        self.log.append({"pass": self.passes, "checked": len(checked), "misses": len(self.misses),
                         "added_1": added[0], "added_2": added[1]})
        self.followup = set()
        if not any(splits):
            self.status = "done"
            return
        if self.rounds == MAX_ROUNDS:
            self.status = "failed"
            return
        self.rounds += 1
        for axis in (0, 1):
            halves = set()
            for low, high in splits[axis]:
                middle = midpoint(low, high)
                halves |= {(low, middle), (middle, high)}
            if self.index[axis] is not None:
                self.index[axis] = sorted(set(self.index[axis]) | set(added[axis]))
            self.open[axis] = halves

    def _worst(self, point, grid):
        return max((miss.share for miss in self.errors([point], grid)[point] if miss.share is not None), default=0.0)

    @staticmethod
    def _interval(index, value):
        for low, high in zip(index, index[1:]):
            if low < value < high:
                return low, high
        return None

    def added(self, axis):
        kit = self.kit_1 if axis == 0 else self.kit_2
        return [] if self.index[axis] is None else sorted(set(self.index[axis]) - set(kit))

    def largest_left(self):
        """The largest miss over every simulated point off the final grid, against the final tables."""
        grid = self.tables()
        off = [point for point in self.values if point not in set(self.grid_points())]
        found = [miss for misses in self.errors(off, grid).values() for miss in misses if miss.share is not None]
        return max(found, key=lambda miss: miss.share, default=None)

    def placed(self):
        """How many points off the final grid were only placed inside their band, within the limit."""
        off = [point for point in self.values if point not in set(self.grid_points())]
        return sum(1 for point in off if not exact(self.values[point]))


def refine(refinements, simulate):
    """Drive refinements together: each pass asks `simulate` for every point any of them needs, as
    {name: [points]}, and takes back {name: {point: {table: value}}}."""
    passes = 0
    while any(not item.done for item in refinements):
        wanted = {item.name: item.needed() for item in refinements if not item.done}
        wanted = {name: points for name, points in wanted.items() if points}
        if wanted:
            found = simulate(wanted)
            for item in refinements:
                if item.name in wanted:
                    missing = [point for point in wanted[item.name] if point not in found.get(item.name, {})]
                    if missing:
                        raise RefineError(f"{item.name}: the simulation gave no values at {missing[0]}")
                    item.supply(found[item.name])
        for item in refinements:
            item.step()
        passes += 1
        if passes > 2 * (MAX_ROUNDS + 1):
            raise RefineError("refinement did not settle within its passes")
    return refinements
