import argparse
import json
import shutil
from pathlib import Path

import numpy as np


def perturb(source, target, seed, relative):
    """Copy the device tables with every stored figure scaled by 1 + relative x a standard normal draw.

    The draw is seeded and taken in a sorted order of files, so every run writes the same tables.
    """
    source, target = Path(source), Path(target)
    headers = sorted(source.glob("*/header.json"))
    if not headers:
        raise SystemExit(f"{source}: no device tables (make tables)")
    if target.exists():
        shutil.rmtree(target)
    random = np.random.default_rng(seed)
    for header in headers:
        corner = header.parent
        data = json.loads(header.read_text())
        for kind in sorted(data["resistors"]):
            for width in sorted(data["resistors"][kind]):
                entry = data["resistors"][kind][width]
                for name in ("ohms", "farads"):
                    entry[name] = [value * (1 + relative * random.standard_normal()) for value in entry[name]]
        (target / corner.name).mkdir(parents=True)
        (target / corner.name / "header.json").write_text(json.dumps(data, indent=1) + "\n")
        for table in sorted(corner.glob("*/*.npy")):
            values = np.load(table, allow_pickle=False)
            (target / corner.name / table.parent.name).mkdir(exist_ok=True)
            np.save(target / corner.name / table.parent.name / table.name,
                    values * (1 + relative * random.standard_normal(values.shape)))
    return target


def main():
    parser = argparse.ArgumentParser(description="device tables moved by a small seeded relative error")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--relative", type=float, required=True)
    arguments = parser.parse_args()
    print(f"wrote {perturb(arguments.source, arguments.target, arguments.seed, arguments.relative)}")


if __name__ == "__main__":
    main()
