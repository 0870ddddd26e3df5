from __future__ import annotations

from ortools.sat.python import cp_model

SEED = 1


class SolveError(Exception):
    pass


class GroupedModel:
    """A CpModel whose constraints stand behind one enforcement literal per named group."""

    def __init__(self):
        self.model = cp_model.CpModel()
        self.literals: dict[str, cp_model.IntVar] = {}
        self.stats: dict = {}

    def group(self, name: str):
        if name not in self.literals:
            self.literals[name] = self.model.NewBoolVar(f"group[{name}]")
        return self.literals[name]


def parameters(max_conflicts: int) -> cp_model.CpSolver:
    if isinstance(max_conflicts, bool) or not isinstance(max_conflicts, int) or max_conflicts < 1:
        raise SolveError(f"max_conflicts must be a positive whole number, found {max_conflicts!r}")
    solver = cp_model.CpSolver()
    p = solver.parameters
    p.num_workers = 1
    p.random_seed = SEED
    p.max_number_of_conflicts = max_conflicts
    p.log_search_progress = False
    return solver


class _StopAt(cp_model.CpSolverSolutionCallback):
    def __init__(self, target: int):
        super().__init__()
        self.target = target
        self.reached = False

    def on_solution_callback(self):
        if self.ObjectiveValue() <= self.target:
            self.reached = True
            self.StopSearch()


def solve(gm: GroupedModel, what: str, max_conflicts: int, stop_at: int | None = None,
          limit_note: str = "") -> cp_model.CpSolver:
    """Solve with every group in force; on INFEASIBLE, name the groups from one solve under
    assumptions. `stop_at` ends the search at the first solution whose objective reaches it."""
    main = gm.model.Clone()
    for lit in gm.literals.values():
        main.Add(lit == 1)
    solver = parameters(max_conflicts)
    stop = _StopAt(stop_at) if stop_at is not None else None
    status = solver.Solve(main, stop) if stop else solver.Solve(main)
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        gm.stats = {"status": solver.StatusName(status), "conflicts": solver.NumConflicts()}
        if stop is not None:
            gm.stats["stopped_at_target"] = stop.reached
        return solver
    if status == cp_model.INFEASIBLE:
        named = ", ".join(conflicting_groups(gm, max_conflicts)) or "none (the model is infeasible without any group)"
        raise SolveError(f"{what}: INFEASIBLE; conflicting constraint group(s): {named}")
    if status == cp_model.UNKNOWN:
        raise SolveError(f"{what}: UNKNOWN at the limit max_number_of_conflicts = {max_conflicts}"
                         f"{limit_note} (no fallback is taken)")
    raise SolveError(f"{what}: the model is invalid ({solver.StatusName(status)}): {main.Validate()}")


def conflicting_groups(gm: GroupedModel, max_conflicts: int) -> list[str]:
    """Groups of a sufficient set of assumptions for the infeasibility, read from one solve."""
    by_index = {lit.Index(): name for name, lit in gm.literals.items()}
    probe = gm.model.Clone()
    probe.ClearObjective()
    probe.AddAssumptions(list(gm.literals.values()))
    solver = parameters(max_conflicts)
    status = solver.Solve(probe)
    if status != cp_model.INFEASIBLE:
        return [f"undecided within {max_conflicts} conflicts ({solver.StatusName(status)})"]
    core = solver.SufficientAssumptionsForInfeasibility()
    return sorted(by_index[i] for i in core if i in by_index)
