"""Running a CP-SAT model the one way this project allows.

Every solve uses one worker, a fixed random seed and a limit by count (max_number_of_conflicts),
never by seconds. INFEASIBLE is an error naming the constraint groups whose removal makes the
model feasible (found by dropping groups one at a time on fresh copies of the model). UNKNOWN
at the limit is an error naming the limit. Neither ever falls back to another layout.
"""
from __future__ import annotations

from typing import Callable, Iterable

from ortools.sat.python import cp_model

SEED = 1


class SolveError(Exception):
    pass


class GroupedModel:
    """A CpModel whose constraints are added under group names, so that a group can be left out."""

    def __init__(self, dropped: frozenset[str] = frozenset()):
        self.model = cp_model.CpModel()
        self.dropped = dropped
        self.groups: list[str] = []
        self.stats: dict = {}      # status and conflict count of the solve that succeeded

    def group(self, name: str) -> bool:
        """True when constraints of this group are to be added."""
        if name not in self.groups:
            self.groups.append(name)
        return name not in self.dropped


def parameters(max_conflicts: int) -> cp_model.CpSolver:
    if not isinstance(max_conflicts, int) or max_conflicts < 1:
        raise SolveError(f"max_conflicts must be a positive whole number, found {max_conflicts!r}")
    solver = cp_model.CpSolver()
    p = solver.parameters
    p.num_workers = 1
    p.random_seed = SEED
    p.max_number_of_conflicts = max_conflicts
    p.log_search_progress = False
    return solver


def solve(build: Callable[[frozenset[str]], GroupedModel], what: str, max_conflicts: int):
    """Build the model, solve it, and return (solver, grouped model) of a feasible solution.

    `build(dropped)` makes a fresh model leaving out the named groups; it is called again for
    the diagnosis of an INFEASIBLE model.
    """
    gm = build(frozenset())
    solver = parameters(max_conflicts)
    status = solver.Solve(gm.model)
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        gm.stats = {"status": solver.StatusName(status), "conflicts": solver.NumConflicts()}
        return solver, gm
    if status == cp_model.INFEASIBLE:
        culprits = conflicting_groups(build, gm.groups, max_conflicts)
        named = ", ".join(culprits) if culprits else "no single group (several conflict together)"
        raise SolveError(f"{what}: INFEASIBLE; conflicting constraint group(s): {named}")
    if status == cp_model.UNKNOWN:
        raise SolveError(
            f"{what}: UNKNOWN at the limit max_number_of_conflicts = {max_conflicts} "
            f"(raise it in the cell's layout.toml; no fallback is taken)")
    raise SolveError(f"{what}: the model is invalid ({solver.StatusName(status)}): "
                     f"{gm.model.Validate()}")


def conflicting_groups(build, groups: Iterable[str], max_conflicts: int) -> list[str]:
    """Groups whose removal alone makes the model feasible."""
    found = []
    for name in groups:
        gm = build(frozenset({name}))
        solver = parameters(max_conflicts)
        if solver.Solve(gm.model) in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            found.append(name)
    return found
