from pathlib import Path

from . import GaError, loop


def write(record_path, target):
    """Best cost, mean feasible cost and mean Hamming distance against generation.

    The cost axis is logarithmic, since a constraint miss costs 1000 and more."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = loop.read(record_path)
    generations = record.get("generations") or []
    if not generations:
        raise GaError(f"{record_path}: the record holds no generation")
    numbers = [entry["generation"] for entry in generations]
    best = [entry["best_cost"] for entry in generations]
    feasible_means = []
    for entry in generations:
        costs = [member["cost"] for member in entry["population"] if member["status"] == "feasible"]
        feasible_means.append(sum(costs) / len(costs) if costs else float("nan"))
    distance = [entry["mean_distance"] for entry in generations]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
    left.plot(numbers, best, marker="o", markersize=3, label="best")
    left.plot(numbers, feasible_means, marker="o", markersize=3, label="mean of feasible")
    left.set_xlabel("generation")
    left.set_ylabel("cost")
    left.set_yscale("log")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    right.plot(numbers, distance, marker="o", markersize=3)
    right.set_xlabel("generation")
    right.set_ylabel("mean Hamming distance (bits)")
    right.grid(True, alpha=0.3)
    figure.suptitle(f"{record['name']}: {len(generations)} generations of "
                    f"{record['settings']['population']} ({Path(record_path).name})", fontsize=9)
    figure.tight_layout()
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    return target
