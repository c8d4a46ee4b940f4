#!/usr/bin/env python3
"""Run a block bench of benches/blocks at one corner, in its own run folder, and return its verdict line."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# process, supply, temperature and passives; the last five are the crossings of the specification's ranges
CORNERS = {
    "tt": ("tt", 1.20, 25, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ff_hot": ("ff", 1.32, 105, "bcs"),
    "ss_hot_low": ("ss", 1.08, 105, "wcs"),
    "ff_cold_high": ("ff", 1.32, -40, "bcs"),
    "ff_hot_low": ("ff", 1.08, 105, "bcs"),
    "ss_cold_bcs": ("ss", 1.08, -40, "bcs"),
    "ff_hot_wcs": ("ff", 1.32, 105, "wcs"),
}
CROSSINGS = ["ss_hot_low", "ff_cold_high", "ff_hot_low", "ss_cold_bcs", "ff_hot_wcs"]
VERDICT = re.compile(r"^(BLOCK (PASS|FAIL).*)$", re.M)


def header(corner):
    process, supply, temperature, passives = CORNERS[corner]
    return "\n".join([
        f"* corner {corner}: {process}, {supply:.2f} V, {temperature} C, passives {passives}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{passives}",
        f".lib cornerCAP.lib cap_{passives}",
        f".temp {temperature}",
        f".param vdd={supply:.2f} corner_vdd={supply:.2f}",
        f".csparam corner_vdd={supply:.2f}",
    ])


def rooted(line):
    """Project files named from the project's root, so the deck runs in any folder."""
    match = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.I)
    if match and (ROOT / match.group(2)).is_file():
        return f"{match.group(1)}{ROOT / match.group(2)}"
    return line


def run(deck, corner, folder):
    deck = Path(deck)
    if corner not in CORNERS:
        raise SystemExit(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    lines = deck.read_text().splitlines()
    if any(re.match(r"^\.(lib|temp)\b", line, re.I) for line in lines):
        raise SystemExit(f"{deck}: a block bench takes its corner from the runner, so it holds no .lib or .temp")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([lines[0], header(corner)] + [rooted(line) for line in lines[1:]]) + "\n"
    (folder / "run.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / "run.log", "w") as log:
        # the kit's .spiceinit finds its models through PDK, which must name this kit
        environment = {**os.environ, "PDK": "ihp-sg13g2"}
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False,
                       env=environment)
    found = VERDICT.findall((folder / "run.log").read_text())
    if not found:
        return f"BLOCK FAIL {deck.stem} {corner}: no verdict in {folder / 'run.log'}"
    return found[-1][0]


def main():
    deck, corners = sys.argv[1], sys.argv[2:]
    if corners == ["crossings"]:
        corners = CROSSINGS
    failed = 0
    for corner in corners:
        verdict = run(deck, corner, ROOT / "build" / "blocks" / f"{Path(deck).stem}_{corner}")
        print(verdict)
        failed += not verdict.startswith("BLOCK PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
