# Optimiser loop

"""Sizes a block for the least drawn area under its binding rows, in two stages.

Stage one is Optuna's TPE sampler with a constraint, started from the start point and run in batches
of candidates evaluated side by side. Stage two is pymoo's NSGA-II over the area and the worst normalised
margin, with the same margin as its constraint, started from stage one's feasible candidates. A point met
before is not evaluated again, and its figures are taken over. Every budget is a count of candidates.
The pick is the least-area candidate that holds every row, or, for the mixer, the one that the final
stage (pewit/final.py) picks from the least-area candidates on their extracted layouts. A random search of
the same count of candidates, through the same evaluator, is the baseline that both stages are held
against.

The loop knows nothing of the mixer. It takes a space, a list of rows and an evaluator whose batch()
turns (count, stage, point) requests into candidates, so the RC toy of the tests runs through the same
stages and the same pick.
"""

import argparse
import dataclasses
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np
import optuna
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.evaluator import Evaluator as PymooEvaluator
from pymoo.core.problem import Problem
from pymoo.problems.static import StaticProblem

from . import rows, space


class LoopError(RuntimeError):
    """A stage that can't go on, with the reason."""


# Objective and constraint of a candidate that has no area or no figure, so that both stages rank it last
PENALTY = 1e9

# Constraint of a candidate whose figures hold where it has them, but which lacks some of them
SHORT = 1e-3

# Constraint added for each row's worth of places without a figure. A candidate stops at its first failing
# step, so without it one that misses a corner row by a hair outranks one that holds every corner and misses
# the leakage, and the search settles where the leakage is never simulated.
UNSEEN = 10.0


def announce(text):
    print(text, flush=True)


def distributions(space_):
    found = {}
    for variable in space_.variables:
        if variable.kind == "integer":
            found[variable.name] = optuna.distributions.IntDistribution(int(variable.low), int(variable.high))
        else:
            found[variable.name] = optuna.distributions.FloatDistribution(
                variable.low, variable.high, log=variable.kind == "logarithmic")
    return found


def key(point):
    return tuple(sorted((name, round(float(value), 9)) for name, value in point.items()))


class Loop:
    """One optimiser run: its candidates, trial log and printed lines."""

    def __init__(self, space_, row_list, evaluator, log_path, say=None):
        self.space = space_
        self.rows = row_list
        self.evaluator = evaluator
        self.log_path = Path(log_path)
        self.log_path.parent.mkdir(parents=True, exist_ok=True)
        self.log_path.write_text("")
        self.say = say or announce
        self.candidates = []
        self.seen = {}
        self.best = math.inf

    # Evaluation

    def evaluate(self, stage, points):
        """Evaluate points as the next counts, taking over the figures of a point met before."""
        first = len(self.candidates) + 1
        requests, fresh_counts = [], {}
        for count, point in enumerate(points, start=first):
            if key(point) not in self.seen and key(point) not in fresh_counts:
                fresh_counts[key(point)] = count
                requests.append((count, stage, point))
        fresh = {candidate.count: candidate for candidate in self.evaluator.batch(requests)} if requests else {}
        found = []
        for count, point in enumerate(points, start=first):
            if count in fresh:
                candidate = fresh[count]
            else:
                earlier = self.seen.get(key(point)) or fresh[fresh_counts[key(point)]]
                candidate = rows.Candidate(count, stage, dict(point), earlier.area, earlier.figures, earlier.reason,
                                           {"repeat_of": earlier.count})
            self.seen.setdefault(key(point), candidate)
            self.record(candidate)
            found.append(candidate)
        return found

    def record(self, candidate):
        verdict = rows.judge(candidate, self.rows)
        candidate.details["feasible"] = verdict.feasible
        candidate.details["worst_margin"] = verdict.worst_margin
        if verdict.feasible:
            self.best = min(self.best, candidate.area)
        self.candidates.append(candidate)
        with self.log_path.open("a") as log:
            log.write(json.dumps(entry(candidate, verdict), default=str) + "\n")
        area = f"{candidate.area:9.0f}" if rows.finite(candidate.area) else "        -"
        margin = f"{verdict.worst_margin:7.3f}" if math.isfinite(verdict.worst_margin) else "      -"
        best = f"{self.best:.0f}" if math.isfinite(self.best) else "none"
        note = "feasible" if verdict.feasible else verdict.failures[0] if verdict.failures else ""
        repeat = f" (repeat of {candidate.details['repeat_of']})" if "repeat_of" in candidate.details else ""
        self.say(f"optimise: {candidate.count:4d} {candidate.stage:<4} area {area}  worst margin {margin}  "
                 f"best feasible {best}  {note}{repeat}")

    def objectives(self, candidate):
        """Area, negated worst margin and the constraint, each PENALTY where the candidate has none."""
        verdict = rows.judge(candidate, self.rows)
        area = candidate.area if rows.finite(candidate.area) else PENALTY
        if not math.isfinite(verdict.worst_margin):
            return area, PENALTY, PENALTY
        constraint = -verdict.worst_margin + UNSEEN * verdict.unseen
        if not verdict.feasible:
            constraint = max(constraint, SHORT)
        return area, -verdict.worst_margin, constraint

    # Stages

    def sampled(self, sampler, stage, total, start=None):
        """Ask an Optuna sampler for total candidates in batches of stage one's size, the start point first,
        and tell it each one's area and constraint."""
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        if start is not None:
            study.enqueue_trial(self.space.clip(start))
        found = distributions(self.space)
        done = 0
        while done < total:
            size = min(self.space.stages["tpe_batch"], total - done)
            trials = [study.ask(found) for _ in range(size)]
            candidates = self.evaluate(stage, [dict(trial.params) for trial in trials])
            for trial, candidate in zip(trials, candidates):
                area, _, constraint = self.objectives(candidate)
                trial.set_constraint("worst_margin", constraint)
                study.tell(trial, area)
            done += size
        return study

    def stage_one(self, start=None):
        """TPE with a constraint, seeded, in batches, with the start point as its first trial."""
        stages = self.space.stages
        sampler = optuna.samplers.TPESampler(seed=stages["seed"], constant_liar=True, multivariate=True)
        return self.sampled(sampler, "tpe", stages["tpe_trials"], start)

    def random_stage(self, start=None):
        """Random search over the space, seeded, in the batches of stage one and as many candidates as both
        stages evaluate, with the start point as its first trial."""
        sampler = optuna.samplers.RandomSampler(seed=self.space.stages["seed"])
        return self.sampled(sampler, "rand", baseline_count(self.space), start)

    def initial_population(self, size):
        """Stage one's feasible candidates by least area, then its least-violating ones, as unit-cube rows."""
        def rank(candidate):
            area, _, constraint = self.objectives(candidate)
            return constraint > 0, constraint, area, candidate.count

        ranked = sorted(self.candidates, key=rank)
        picked, keys = [], set()
        for candidate in ranked:
            if key(candidate.values) not in keys:
                keys.add(key(candidate.values))
                picked.append(self.space.encode(candidate.values))
            if len(picked) == size:
                break
        if len(picked) < size:
            raise LoopError(f"stage one gave {len(picked)} distinct points, fewer than the population of {size}")
        return np.array(picked)

    def stage_two(self):
        """NSGA-II over the area and the worst margin, with the margin as its constraint, by ask and tell."""
        stages = self.space.stages
        problem = Problem(n_var=len(self.space.variables), n_obj=2, n_ieq_constr=1, xl=0.0, xu=1.0)
        algorithm = NSGA2(pop_size=stages["nsga_population"],
                          sampling=self.initial_population(stages["nsga_population"]))
        algorithm.setup(problem, termination=("n_gen", stages["nsga_generations"]), seed=stages["seed"],
                        verbose=False)
        while algorithm.has_next():
            population = algorithm.ask()
            points = [self.space.decode(row) for row in population.get("X")]
            candidates = self.evaluate("nsga", points)
            table = np.array([self.objectives(candidate) for candidate in candidates])
            PymooEvaluator().eval(StaticProblem(problem, F=table[:, :2], G=table[:, 2:]), population)
            algorithm.tell(infills=population)
        return algorithm.result()

    def pick(self):
        return rows.least_area(self.candidates, self.rows)


def entry(candidate, verdict):
    return {
        "count": candidate.count,
        "stage": candidate.stage,
        "values": candidate.values,
        "area": candidate.area if rows.finite(candidate.area) else None,
        "feasible": verdict.feasible,
        "worst_margin": verdict.worst_margin if math.isfinite(verdict.worst_margin) else None,
        "failures": list(verdict.failures),
        "reason": candidate.reason,
        "figures": candidate.figures,
        "details": {name: value for name, value in candidate.details.items()
                    if name not in ("feasible", "worst_margin")},
    }


def baseline_count(space_):
    """The count of schematic candidates of both stages, which the random search also takes."""
    stages = space_.stages
    return stages["tpe_trials"] + stages["nsga_population"] * stages["nsga_generations"]


def run(space_, row_list, evaluator, folder, start=None, say=None, smoke=0, final=None, random_search=False):
    """Both stages and the pick, only smoke candidates of stage one, or the random search and its pick.

    final, where given, takes the loop's candidates and returns the pick in place of the least-area one.
    Returns the loop and the pick."""
    say = say or announce
    loop = Loop(space_, row_list, evaluator, Path(folder) / "trials.jsonl", say)
    if random_search:
        say(f"optimise: random search, seed {space_.stages['seed']}, {baseline_count(space_)} candidates in batches "
            f"of {space_.stages['tpe_batch']}")
        loop.random_stage(start)
        return loop, loop.pick()
    if smoke:
        loop.space = dataclasses.replace(space_, stages=dict(space_.stages, tpe_trials=smoke))
        loop.stage_one(start)
        return loop, None
    say(f"optimise: stage one, TPE, {space_.stages['tpe_trials']} candidates in batches of "
        f"{space_.stages['tpe_batch']}")
    loop.stage_one(start)
    say(f"optimise: stage two, NSGA-II, population {space_.stages['nsga_population']} for "
        f"{space_.stages['nsga_generations']} generations")
    result = loop.stage_two()
    write_pareto(Path(folder) / "pareto.csv", space_, result)
    if final is not None:
        say("optimise: final stage on the extracted layouts")
        return loop, final(loop.candidates)
    return loop, loop.pick()


def load(log_path):
    """The schematic candidates of an earlier run's trial log, for a final stage run again on its own."""
    path = Path(log_path)
    if not path.is_file():
        raise LoopError(f"{path}: no such trial log")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            entry_ = json.loads(line)
            if entry_["stage"] == "final":
                continue
            area = entry_["area"] if entry_["area"] is not None else math.nan
            found.append(rows.Candidate(entry_["count"], entry_["stage"], entry_["values"], area, entry_["figures"],
                                        entry_["reason"], dict(entry_["details"])))
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise LoopError(f"{path}: line {number} is not a trial entry: {error}") from None
    if not found:
        raise LoopError(f"{path}: no candidates")
    return found


def write_pareto(path, space_, result):
    lines = [",".join(["area_um2", "worst_margin", *space_.names])]
    if result.X is not None:
        for x, f in zip(np.atleast_2d(result.X), np.atleast_2d(result.F)):
            point = space_.decode(x)
            lines.append(",".join([f"{f[0]:.1f}", f"{-f[1]:.4f}", *(f"{point[name]:.6g}" for name in space_.names)]))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    from . import design, evaluate, final

    parser = argparse.ArgumentParser(description="Size the mixer for the least drawn area under its binding rows.")
    parser.add_argument("space", help="search space file, such as design/space.toml")
    parser.add_argument("--out", default="build/optimise", help="folder of the trial log and the candidates")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--smoke", type=int, default=0, help="evaluate this many stage-one candidates at tt only")
    parser.add_argument("--random", action="store_true",
                        help="random search of as many candidates as both stages take, without the final stage")
    parser.add_argument("--final-from", metavar="LOG",
                        help="run only the final stage on the candidates of an earlier run's trial log")
    args = parser.parse_args(argv)
    try:
        space_ = space.check_mixer(space.read(args.space))
        row_list = evaluate.mixer_rows(space_)
        settings = evaluate.settings(space_, smoke=bool(args.smoke))
        stage = final.Stage(final.settings(space_), row_list, args.out, args.cores, announce)
        if args.final_from:
            candidates = load(args.final_from)
            print(f"optimise: final stage alone on {len(candidates)} candidates of {args.final_from}", flush=True)
            Path(args.out).mkdir(parents=True, exist_ok=True)
            loop, pick = None, stage.run(candidates)
        else:
            evaluator = evaluate.Evaluator(space_, row_list, Path(args.out), args.cores, settings)
            start = space.mixer_point(evaluator.start)
            print(f"optimise: {len(space_.variables)} variables, {len(row_list)} binding rows, {args.cores} cores, "
                  f"log {Path(args.out) / 'trials.jsonl'}", flush=True)
            try:
                loop, pick = run(space_, row_list, evaluator, args.out, start, smoke=args.smoke,
                                 final=None if args.random else stage.run, random_search=args.random)
            finally:
                evaluator.close()
    except (space.SpaceError, evaluate.EvaluationError, rows.RowError, LoopError, final.FinalError) as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 1
    except rows.NoFeasible as error:
        print(f"optimise: no pick: {error}", file=sys.stderr)
        return 1
    if args.smoke:
        print(f"optimise: smoke run of {args.smoke} candidates at tt and two seeds; no pick, since the other "
              f"corners and seeds were not run", flush=True)
        return 0
    output = Path(args.out) / "pick.toml"
    table = design.read(pick.details["sizing"])
    if args.random:
        table["chosen_by"] = (f"make optimise-random, candidate {pick.count} of {len(loop.candidates)}, the least-area "
                              f"candidate that held every binding row on the schematic with its margin")
    else:
        table["chosen_by"] = (f"make optimise of {time.strftime('%Y-%m-%d')}, candidate {pick.count}, the least-area "
                              f"candidate that held every binding row on its extracted layout at the CI corners "
                              f"and the crossings")
    design.write(table, output, ["Least-area candidate of an optimiser run", "Written by pewit/optimise.py."])
    print(f"optimise: pick is candidate {pick.count}, {pick.area:.0f} um2, written to {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
