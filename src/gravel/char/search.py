# Constraint search: the pass rule and a bisection bracketed from a guess
from dataclasses import dataclass

# A constraint passes when Q ends right and its CLK-to-Q is no more than 10 % above the
# value with early data; a removal or a reset pulse passes while Q stays within 10 % of
# its rail to the end of the bench.
PUSH_OUT = 0.10
RAIL_SHARE = 0.10

# Bisection resolution, the first step from a guess and the most runs of one search
RESOLUTION = 1e-12
FIRST_STEP = 8e-12
MOST_RUNS = 40


class SearchError(RuntimeError):
    pass


def within_push_out(delay, early, limit=PUSH_OUT):
    """Whether a CLK-to-Q delay is no more than limit above its early-data value."""
    if early <= 0:
        raise SearchError(f"early-data delay {early:g} s is not above zero")
    return delay <= (1 + limit) * early


def ends_right(final, target, vdd, share=RAIL_SHARE):
    """Whether an output ends within share of the supply of its target rail."""
    return abs(final - target) <= share * vdd


def stays(excursion, vdd, share=RAIL_SHARE):
    """Whether an output that must hold moved no more than share of the supply away from its rail."""
    return excursion <= share * vdd


@dataclass
class Found:
    """The least passing time of a search, the failing time below it and the runs it took."""
    value: float
    failing: float
    runs: int


def least_passing(trial, guess, step=FIRST_STEP, resolution=RESOLUTION, most=MOST_RUNS, where="search"):
    """The least time at which trial passes, to resolution, for a trial that passes at every longer time.

    The search starts at guess, walks down or up in doubling steps until one time passes and
    the next below it fails, then bisects between them. A search that takes more than most
    runs stops with SearchError rather than give a figure that is not bracketed.
    """
    if step <= 0 or resolution <= 0:
        raise SearchError(f"{where}: step {step:g} s and resolution {resolution:g} s must be above zero")
    runs = 0

    def run(time):
        nonlocal runs
        if runs >= most:
            raise SearchError(f"{where}: no bracket within {most} runs from the guess {guess:g} s")
        runs += 1
        return bool(trial(time))

    # Bracket: a passing time and a failing one below it
    if run(guess):
        passing, failing = guess, None
        while failing is None:
            lower = passing - step
            if run(lower):
                passing, step = lower, step * 2
            else:
                failing = lower
    else:
        failing, passing = guess, None
        while passing is None:
            upper = failing + step
            if run(upper):
                passing = upper
            else:
                failing, step = upper, step * 2

    # Bisection on the last passing time
    while passing - failing > resolution:
        middle = 0.5 * (passing + failing)
        if run(middle):
            passing = middle
        else:
            failing = middle
    return Found(passing, failing, runs)


def grid_order(rows, columns):
    """Grid points in the order a search takes them: each point after the first neighbours one
    taken before it, and a point with three taken neighbours around a corner comes as soon as
    it has them, so that its guess can come from the plane through them."""
    order = [(0, 0)]
    every = [(row, column) for row in range(rows) for column in range(columns)]

    def planes(point):
        row, column = point
        return sum(1 for rows_, columns_ in ((-1, -1), (-1, 1), (1, -1), (1, 1))
                   if {(row + rows_, column + columns_), (row + rows_, column), (row, column + columns_)} <= set(order))

    while len(order) < len(every):
        candidates = [point for point in every if point not in order
                      and any(abs(point[0] - row) + abs(point[1] - column) == 1 for row, column in order)]
        order.append(max(candidates, key=lambda point: (planes(point), -sum(point), -point[0])))
    return order


def worst(values, where="constraint"):
    """The greatest of a constraint's values over states, which must all be found."""
    values = list(values)
    if not values or any(value is None for value in values):
        raise SearchError(f"{where}: a state has no value, so the worst cannot be taken")
    return max(values)
