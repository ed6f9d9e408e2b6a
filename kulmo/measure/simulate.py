"""Runs of core4 on a deck or schematic of its own, with signoff sim, for the studies and hand comparisons."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORE = "blocks/frontend4/core4.spice"


def frontend_decks():
    """The benches' deck writer, benches/frontend_deck.py, which lives outside the package."""
    spec = importlib.util.spec_from_file_location("frontend_deck", ROOT / "benches" / "frontend_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def relative(path):
    path = Path(path)
    return path.resolve().relative_to(ROOT) if path.is_absolute() else path


def simulate(name, bench, deck, corners, schematic=CORE, post=None, cells=("core4",)):
    """Writes build/NAME.toml for one bench and runs it with signoff sim at the given corners.

    The run folders are emptied first, so a run that fails leaves no record behind. signoff sim's exit
    status is not used, because a deliberately shortened or resized core misses rows on purpose, and the
    callers judge the record that each run leaves. Returns the folder that holds one folder a corner.
    """
    config = ROOT / "build" / f"{name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    listed = ", ".join(f'"{cell}"' for cell in cells)
    lines = ['include = "signoff/frontend.limits.toml"', "", "[library]", f"cells = [{listed}]", 'layout = ""',
             f'schematic = "{relative(schematic)}"', "", "[[bench]]", f'name = "{bench}"',
             f'deck = "{relative(deck)}"']
    if post:
        lines.append(f'post = "{post}"')
    lines += ["", "[spice]", 'init = ["set num_threads=1"]']
    config.write_text("\n".join(lines) + "\n")

    runs = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}"
    shutil.rmtree(runs, ignore_errors=True)
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", ",".join(corners)],
                   cwd=ROOT, check=False, capture_output=True, text=True)
    return runs / "spec" / bench
