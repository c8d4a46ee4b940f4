#!/usr/bin/env python3
"""Set the full sweep's INL and DNL beside the linearity bench's, sample by sample, from their levels.dat tables."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from olistep_measure.measure import MeasureError, linearity_figures, read_levels  # noqa: E402

AGREEMENT_LSB = 0.02
FIGURES = ("inl_lsb", "dnl_lsb", "inl_se_lsb", "dnl_se_lsb")


def samples(folder, corner):
    found = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found and (Path(folder) / corner / "levels.dat").is_file():
        found = [Path(folder) / corner]  # a run without mismatch
    if not found:
        raise MeasureError(f"{folder}: no {corner} samples")
    return {path.name: path / "levels.dat" for path in found}


def compare(sweep_folder, cell_folder, corner):
    sweeps, cells = samples(sweep_folder, corner), samples(cell_folder, corner)
    if sweeps.keys() != cells.keys():
        raise MeasureError(f"the two runs hold different samples: {sorted(sweeps)} and {sorted(cells)}")
    rows, worst = [], 0.0
    for name in sweeps:
        full = linearity_figures(*read_levels(sweeps[name]))
        short = linearity_figures(*read_levels(cells[name]))
        difference = max(abs(full[key] - short[key]) for key in FIGURES)
        worst = max(worst, difference)
        rows.append((name, full, short, difference))
    return rows, worst


def main():
    sweep_folder, cell_folder, corner = sys.argv[1:4]
    try:
        rows, worst = compare(sweep_folder, cell_folder, corner)
    except MeasureError as error:
        print(f"compare error: {error}", file=sys.stderr)
        return 2
    print("| sample | INL sweep | INL cells | DNL sweep | DNL cells | INL se sweep | INL se cells | DNL se sweep | DNL se cells | largest difference |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name, full, short, difference in rows:
        cells = " | ".join(f"{full[key]:.4f} | {short[key]:.4f}" for key in FIGURES)
        print(f"| {name} | {cells} | {difference:.4f} |")
    verdict = "agree" if worst <= AGREEMENT_LSB else "DISAGREE"
    print(f"largest difference {worst:.4f} LSB against {AGREEMENT_LSB} LSB: {verdict}")
    return 0 if worst <= AGREEMENT_LSB else 1


if __name__ == "__main__":
    sys.exit(main())
