import hashlib
import json
import os
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import benches, characterise, executor, netlist, parasitics, spice
from ..benches import CORNERS
from ..errors import SiktaError
from . import GaError, cost, encoding


@dataclass(frozen=True)
class Run:
    bench: str
    figures: dict  # bench figure -> candidate figure
    level: str = ""  # settings field of the output level, for the swing bench


RUNS = (
    Run("ac", {"gain_db": "gain_db", "gbw_mhz": "gbw_mhz", "pm_deg": "pm_deg"}),
    Run("booster", {"booster_gain_1": "booster_gain_1", "booster_gain_2": "booster_gain_2"}),
    Run("tran", {"slew_rise_vus": "slew_rise_vus", "slew_fall_vus": "slew_fall_vus"}),
    Run("op", {"idd_ua": "idd_ua"}),
    Run("settle", {"settle_rise_ns": "settle_rise_ns", "settle_fall_ns": "settle_fall_ns"}),
    Run("ac_swing", {"gain_swing_db": "gain_low_db", "out_level_v": "out_low_v"},
        "output_low_v"),
    Run("ac_swing", {"gain_swing_db": "gain_high_db", "out_level_v": "out_high_v"},
        "output_high_v"),
)

SLOWEST = {"settle": 0, "tran": 1}  # order of the transient benches, longest first


def runs(topology):
    """The runs that judge a topology; the booster bench probes nodes that only a boosted
    block has."""
    return tuple(run for run in RUNS if run.bench != "booster" or hasattr(topology, "BOOSTERS"))


def source_ratio(topology, table):
    """Each source's current over the tail's, from the finger counts of the two mirrors."""
    sources = [output for output, reference in topology.REFERENCES.items()
               if topology.device(output).group == "source"]
    tails = [output for output, reference in topology.REFERENCES.items()
             if topology.device(output).group == "tail"]
    if not sources or not tails:
        raise GaError(f"{topology.NAME} has no mirrored source or tail")

    def ratio(output):
        return table[output].w / table[topology.REFERENCES[output]].w

    return min(ratio(name) for name in sources) / max(ratio(name) for name in tails)


def sha(text):
    return hashlib.sha256(text.encode()).hexdigest()


def bench_texts(root=benches.ROOT):
    return {run.bench: benches.deck_path(run.bench, root).read_text() for run in RUNS}


def identity():
    """Model hash and ngspice version, the tool half of every cache key.

    The kit's .spiceinit is copied into every run folder and sets how the models are read, so
    it is hashed with the model files."""
    digest = hashlib.sha256(characterise.model_hash().encode())
    digest.update((spice.kit_root() / "libs.tech/ngspice/.spiceinit").read_bytes())
    try:
        version = characterise.ngspice_version()
    except SiktaError as error:
        # a key made with this version matches no entry of a readable one
        version = f"unavailable ({error})"
    return digest.hexdigest(), version


# CACHE
class Cache:
    """Figures of finished bench runs, one file a run, under the run folder."""

    def __init__(self, folder, models, ngspice):
        self.folder = Path(folder)
        self.models = models
        self.ngspice = ngspice
        self.hits = 0
        self.stored = 0
        self.lock = threading.Lock()

    def key(self, netlist_text, deck_text, corner, conditions, seed=None, params=None):
        corner = CORNERS[corner] if isinstance(corner, str) else corner
        merged = benches.parameters(conditions, params)
        head = spice.header(corner.process, corner.vdd, corner.temp, mismatch=seed is not None,
                            seed=seed, params=merged)
        material = {"netlist": sha(netlist_text), "deck": sha(deck_text), "header": head,
                    "corner": [corner.name, corner.process, corner.vdd, corner.temp],
                    "seed": seed, "params": sorted(merged.items()),
                    "models": self.models, "ngspice": self.ngspice}
        return sha(json.dumps(material, sort_keys=True))

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            figures = json.loads(path.read_text())["figures"]
        except (ValueError, KeyError):
            return None
        with self.lock:
            self.hits += 1
        return figures

    def put(self, key, figures, note):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
        temporary.write_text(json.dumps({**note, "figures": figures}, indent=1))
        temporary.replace(path)
        with self.lock:
            self.stored += 1

    def entries(self):
        return sorted(self.folder.glob("*/*.json"))


def run_cached(cache, bench, deck_text, netlist_text, corner, folder, conditions, seed=None,
               params=None, expected=None):
    """One bench run through the cache. Only a run that succeeds is stored."""
    key = cache.key(netlist_text, deck_text, corner, conditions, seed, params)
    figures = cache.get(key)
    if figures is not None:
        return figures
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.spice"
    cell.write_text(netlist_text)
    figures = benches.run_bench(bench, cell, corner, folder / "bench", conditions, seed=seed,
                                deck_text=deck_text, expected=expected, params=params)
    cache.put(key, figures, {"bench": bench, "corner": str(corner), "seed": seed,
                             "params": benches.parameters(conditions, params)})
    return figures


# EVALUATOR
class Evaluator:
    """Judges candidates with ngspice at the judging corners, one worker to a run folder."""

    def __init__(self, topology, plan, settings, folder, conditions, workers=None, decks=None,
                 seed=None, source="the plan", cache=None, root=benches.ROOT):
        self.topology = topology
        self.runs = runs(topology)
        self.conditions = benches.parameters(conditions)
        self.plan = plan
        self.settings = settings
        self.folder = Path(folder)
        self.workers = workers
        self.decks = dict(decks) if decks is not None else bench_texts()
        self.seed = seed
        self.source = source
        self.cache = cache if cache is not None else Cache(self.folder / "cache", *identity())
        self.simulated = 0
        self.lock = threading.Lock()
        self.fit = None
        if settings.parasitics:
            self.fit = parasitics.load(Path(root) / settings.parasitics, topology)

    def sizes(self, chromosome):
        """Sizes of every device for one candidate; a search with another encoding replaces
        this."""
        return encoding.decode(chromosome, self.plan, self.topology, self.settings.bits)

    def netlist_text(self, chromosome):
        table = self.sizes(chromosome)
        text = netlist.write_subckt(self.topology, table, self.source)
        if self.topology.NAME != benches.BENCH_CELL:
            # the decks instantiate the block by the name of the first cell
            text = text.replace(f".subckt {self.topology.NAME} ", f".subckt {benches.BENCH_CELL} ")
            text = text.replace(f".ends {self.topology.NAME}", f".ends {benches.BENCH_CELL}")
        if self.fit is None:
            return text
        # the extracted layout's wiring, as the fit gives it for these widths
        return parasitics.annotate(text, table, self.fit)

    def source_ratio(self, chromosome):
        table = self.sizes(chromosome)
        return source_ratio(self.topology, table)

    def __call__(self, chromosomes):
        return self.evaluate_netlists([self.netlist_text(genes) for genes in chromosomes],
                                      [self.source_ratio(genes) for genes in chromosomes])

    def evaluate_netlists(self, texts, ratios):
        judgements = []
        for result, ratio in zip(self.figures_of_netlists(texts), ratios):
            judgements.append(cost.failed(result) if isinstance(result, str)
                              else cost.judge(self.settings, result, ratio))
        return judgements

    def figures_of_netlists(self, texts):
        """{corner: figures} of each netlist at the judging corners, or the reason that a run
        of it failed."""
        levels = {run.level: getattr(self.settings, run.level) for run in self.runs if run.level}

        # JOBS, one for each distinct bench run
        jobs = {}
        wanted = []
        for text in texts:
            keys = []
            for corner in self.settings.corners:
                for run in self.runs:
                    params = {"vout": levels[run.level]} if run.level else None
                    key = self.cache.key(text, self.decks[run.bench], corner, self.conditions,
                                         self.seed, params)
                    keys.append((corner, run, key))
                    jobs.setdefault(key, (run.bench, text, corner, params))
            wanted.append(keys)
        results = {key: self.cache.get(key) for key in jobs}
        # the slow transient runs go first, so they don't end up last on one worker
        missing = sorted(((key, job) for key, job in jobs.items() if results[key] is None),
                         key=lambda item: SLOWEST.get(item[1][0], len(SLOWEST)))
        if missing:
            done = executor.run_all(missing, self._work, self.folder / "workers",
                                    workers=self.workers, label="bench runs")
            results.update(dict(zip((key for key, _ in missing), done)))

        # FIGURES OF EACH CANDIDATE
        found = []
        for keys in wanted:
            figures = {corner: {} for corner in self.settings.corners}
            reason = None
            for corner, run, key in keys:
                result = results[key]
                if isinstance(result, str):
                    reason = f"{corner} {run.bench}: {result}"
                    break
                for name, target in run.figures.items():
                    figures[corner][target] = result.get(name)
            found.append(reason if reason else figures)
        return found

    def _work(self, job, folder):
        key, (bench, text, corner, params) = job
        try:
            figures = run_cached(self.cache, bench, self.decks[bench], text, corner, folder,
                                 self.conditions, self.seed, params, benches.FIGURES[bench])
        except (SiktaError, OSError) as error:
            return str(error)
        with self.lock:
            self.simulated += 1
        return figures
