import json
import sys
import time
from pathlib import Path

import numpy as np
from pymoo.algorithms.soo.nonconvex.ga import GA, FitnessSurvival, comp_by_cv_and_fitness
from pymoo.core.population import Population
from pymoo.core.problem import Problem
from pymoo.core.termination import NoTermination
from pymoo.operators.crossover.pntx import TwoPointCrossover
from pymoo.operators.mutation.bitflip import BitflipMutation
from pymoo.operators.sampling.rnd import BinaryRandomSampling
from pymoo.operators.selection.tournament import TournamentSelection

from . import GaError, encoding

RECORD_VERSION = 1


def binary_problem(length):
    return Problem(n_var=length, n_obj=1, xl=0, xu=1, vtype=bool)


def genetic_algorithm(population):
    """pymoo's GA on bits. Its survival keeps the fittest of parents and offspring together,
    so the best individual always survives as the elite."""
    return GA(pop_size=population, sampling=BinaryRandomSampling(),
              selection=TournamentSelection(func_comp=comp_by_cv_and_fitness),
              crossover=TwoPointCrossover(), mutation=BitflipMutation(),
              survival=FitnessSurvival(), eliminate_duplicates=True)


def mean_distance(chromosomes):
    """Mean Hamming distance over every pair of individuals."""
    genes = np.asarray(chromosomes, dtype=bool)
    count = len(genes)
    if count < 2:
        return 0.0
    ones = genes.sum(axis=0)
    return float(np.sum(ones * (count - ones)) / (count * (count - 1) / 2))


# RECORD
def read(path):
    path = Path(path)
    if not path.is_file():
        raise GaError(f"{path}: no such run record")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise GaError(f"{path}: not a readable run record ({error})") from None
    for name in ("version", "hashes", "settings", "generations", "finished"):
        if name not in record:
            raise GaError(f"{path}: field {name!r} of the run record is missing")
    if record["version"] != RECORD_VERSION:
        raise GaError(f"{path}: run record version {record['version']!r}, "
                      f"this tool writes {RECORD_VERSION}")
    for index, entry in enumerate(record["generations"]):
        for name in ("generation", "best_cost", "stall", "population", "random_state"):
            if name not in entry:
                raise GaError(f"{path}: generations[{index}].{name} is missing")
        if not all(_member(member) for member in entry["population"]):
            raise GaError(f"{path}: generations[{index}] holds an individual without "
                          f"a chromosome of 0 and 1 and a cost")
    if record["finished"] and not _member(record.get("best")):
        raise GaError(f"{path}: field 'best' of a finished run is not an individual")
    return record


def _member(entry):
    if not isinstance(entry, dict):
        return False
    chromosome, cost = entry.get("chromosome"), entry.get("cost")
    return (isinstance(chromosome, str) and bool(chromosome.replace(" ", ""))
            and not set(chromosome) - {"0", "1", " "}
            and isinstance(cost, (int, float)) and not isinstance(cost, bool))


def write(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".part")
    temporary.write_text(json.dumps(record, indent=1) + "\n")
    temporary.replace(path)


def check_identity(path, record, identity):
    for name, value in identity["hashes"].items():
        if record["hashes"].get(name) != value:
            raise GaError(f"{path}: hashes.{name} of the record differs from the current "
                          f"input, so the run can't be resumed")
    for name, value in identity["settings"].items():
        if record["settings"].get(name) != value:
            raise GaError(f"{path}: settings.{name} of the record is "
                          f"{record['settings'].get(name)!r}, the resumed run asks for {value!r}")


def individual(chromosome, judgement, bits):
    return {"chromosome": encoding.to_text(chromosome, bits), **judgement.record()}


def generation_entry(index, individuals, random_state, evaluated, previous, judged=()):
    costs = [entry["cost"] for entry in individuals]
    best = individuals[0]
    improved = previous is None or best["cost"] < previous["best_cost"]
    return {"generation": index,
            "best_cost": best["cost"],
            "mean_cost": float(np.mean(costs)),
            "mean_distance": mean_distance([encoding.from_text(entry["chromosome"])
                                            for entry in individuals]),
            "best": best["chromosome"],
            "best_status": best["status"],
            "feasible": sum(entry["status"] == "feasible" for entry in individuals),
            "evaluated": evaluated,
            "stall": 0 if improved else previous["stall"] + 1,
            "population": individuals,
            # every candidate of the generation in the order it was judged, survivor or not
            "judged": list(judged),
            "random_state": random_state}


# GENERATIONS
def first_generation(evaluate, settings, length, planned=True):
    """Generation 0: the planned chromosome (all zeros) and random individuals, or random
    individuals alone when planned is false."""
    random_state = np.random.default_rng(settings.seed)
    if planned:
        chromosomes = np.zeros((1, length), dtype=bool)
        judgement = evaluate(chromosomes)[0]
        if judgement.failed:
            raise GaError(f"the planned chromosome failed, so the run stops: "
                          f"{judgement.reason}")
        others = random_state.random((settings.population - 1, length)) < 0.5
        judgements = [judgement] + list(evaluate(others)) if len(others) else [judgement]
        chromosomes = np.vstack([chromosomes, others])
    else:
        judgement = None
        chromosomes = random_state.random((settings.population, length)) < 0.5
        judgements = list(evaluate(chromosomes))
        if all(entry.failed for entry in judgements):
            raise GaError(f"every candidate of generation 0 failed, so the run stops; the "
                          f"first: {judgements[0].reason}")

    population = Population.new(X=chromosomes,
                                F=np.array([[entry.cost] for entry in judgements]))
    order = FitnessSurvival().do(binary_problem(length), population,
                                 n_survive=len(population), random_state=random_state)
    by_text = {encoding.to_text(genes): entry for genes, entry in zip(chromosomes, judgements)}
    individuals = [individual(genes, by_text[encoding.to_text(genes)], settings.bits)
                   for genes in order.get("X")]
    judged = [individual(genes, entry, settings.bits)
              for genes, entry in zip(chromosomes, judgements)]
    return individuals, judgement, random_state.bit_generator.state, judged


def next_generation(evaluate, settings, length, last):
    """One generation from the population and random state written in the record."""
    algorithm = genetic_algorithm(settings.population)
    algorithm.setup(binary_problem(length), termination=NoTermination(), seed=settings.seed,
                    verbose=False)
    algorithm.random_state = np.random.default_rng()
    algorithm.random_state.bit_generator.state = last["random_state"]
    parents = last["population"]
    algorithm.pop = Population.new(
        X=np.array([encoding.from_text(entry["chromosome"]) for entry in parents]),
        F=np.array([[entry["cost"]] for entry in parents]))
    algorithm.is_initialized = True
    algorithm.n_iter = last["generation"] + 1

    offspring = algorithm.ask()
    if offspring is None or len(offspring) == 0:
        return None
    chromosomes = offspring.get("X").astype(bool)
    judgements = list(evaluate(chromosomes))
    if all(entry.failed for entry in judgements):
        raise GaError(f"every candidate of generation {last['generation'] + 1} failed, so the "
                      f"run stops; the first: {judgements[0].reason}")
    offspring.set("F", np.array([[entry.cost] for entry in judgements]))
    algorithm.tell(infills=offspring)

    known = {entry["chromosome"]: entry for entry in parents}
    for genes, entry in zip(chromosomes, judgements):
        known[encoding.to_text(genes, settings.bits)] = individual(genes, entry, settings.bits)
    individuals = [known[encoding.to_text(genes, settings.bits)]
                   for genes in algorithm.pop.get("X")]
    judged = [individual(genes, entry, settings.bits)
              for genes, entry in zip(chromosomes, judgements)]
    return individuals, algorithm.random_state.bit_generator.state, judged


def optimise(evaluate, settings, path, identity, length, resume=False, stream=None,
             elsewhere="another --name", planned=True, enough=None):
    """Run or resume the genetic algorithm, writing the record after every generation.

    evaluate(chromosomes) returns one cost.Judgement a chromosome. elsewhere names the
    caller's option for a record at another path. With planned false the first generation is
    all random. enough(record), where given, returns why the run stops before the next
    generation, or None to go on."""
    stream = stream or sys.stderr
    path = Path(path)
    if resume:
        record = read(path)
        check_identity(path, record, identity)
        if record["finished"]:
            stream.write(f"{path}: the run had already finished ({record['stop']})\n")
            return record
    else:
        if path.exists():
            raise GaError(f"{path}: a run of this name exists; pass --resume or {elsewhere}")
        record = {"version": RECORD_VERSION, **identity, "planned": None, "generations": [],
                  "finished": False, "stop": None, "best": None}

    generations = record["generations"]
    start = time.monotonic()
    if not generations:
        individuals, first, state, judged = first_generation(evaluate, settings, length,
                                                             planned)
        record["planned"] = first.record() if first is not None else None
        generations.append(generation_entry(0, individuals, state, len(judged), None, judged))
        write(path, record)
        _show(stream, generations[-1], settings, start)

    while True:
        last = generations[-1]
        stop = enough(record) if enough is not None else None
        if stop:
            break
        if len(generations) >= settings.generations:
            stop = f"{len(generations)} generations"
            break
        if last["stall"] >= settings.stall_generations:
            stop = f"{last['stall']} generations without improvement"
            break
        step = next_generation(evaluate, settings, length, last)
        if step is None:
            stop = "no new offspring"
            break
        individuals, state, judged = step
        generations.append(generation_entry(last["generation"] + 1, individuals, state,
                                            len(judged), last, judged))
        write(path, record)
        _show(stream, generations[-1], settings, start)

    record["finished"] = True
    record["stop"] = stop
    record["best"] = generations[-1]["population"][0]
    write(path, record)
    stream.write(f"stopped after {stop}; best {record['best']['chromosome']} "
                 f"cost {record['best']['cost']:.4g} ({record['best']['status']})\n")
    return record


def _show(stream, entry, settings, start):
    stream.write(f"generation {entry['generation']}/{settings.generations - 1}: "
                 f"best {entry['best_cost']:.4g} ({entry['best_status']}), "
                 f"mean {entry['mean_cost']:.4g}, distance {entry['mean_distance']:.2f}, "
                 f"{entry['feasible']} feasible, stall {entry['stall']}, "
                 f"{time.monotonic() - start:.1f} s\n")
    stream.flush()
