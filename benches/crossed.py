#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners that the specification's ranges allow.

Fast process hot at low supply runs through signoff at the ff corner with temperature and supply moved.
Passives against transistors (ss with low passives, ff with high) have no signoff corner, so we take the
header that signoff writes for ss or ff, swap its resistor and capacitor corner, and run the same decks and
command benches on it.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from converge import figures  # noqa: E402
from model.spice import write_start_up  # noqa: E402

CONFIG = ROOT / "signoff" / "lane.toml"
OUT = ROOT / "build" / "crossed"
DECKS = ("rl", "deskew", "strobe", "offset")
COMMANDS = ("model", "lane")
RESCAP = re.compile(r"rescap/res_(\w+?)__cap_(\w+?)(__lin)?\.spice")
PARAMETERS = re.compile(r"continuous/parameters_(res|cap)_(\w+?)\.spice")
SUMMARY = re.compile(r"res \w+, cap \w+$", re.MULTILINE)
CROSSINGS = {
    "ff_hot_low_supply": {"corner": "ff", "at": ["temp=125", "vdd=1.71"]},
    "ss_low_passives": {"corner": "ss", "passives": "low"},
    "ff_high_passives": {"corner": "ff", "passives": "high"},
}


class CrossedError(RuntimeError):
    pass


def swap_passives(header, level):
    """The header with its resistor and capacitor corner set to level (low or high).

    Both the continuous parameter files and the rescap files carry the passives' corner, so all four move.
    """
    if level not in ("low", "high"):
        raise CrossedError(f"passives must be low or high, not {level!r}")
    swapped, rescap = RESCAP.subn(lambda m: f"rescap/res_{level}__cap_{level}{m.group(3) or ''}.spice", header)
    swapped, parameters = PARAMETERS.subn(lambda m: f"continuous/parameters_{m.group(1)}_{level}.spice", swapped)
    if rescap != 2 or parameters != 2:
        raise CrossedError(f"the header names {rescap} rescap and {parameters} parameter files for passives, not 2 and 2")
    return SUMMARY.sub(f"res {level}, cap {level}", swapped)


def benches():
    config = tomllib.loads(CONFIG.read_text())
    return {bench["name"]: bench for bench in config["bench"]}


def run(argv, cwd, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(argv, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, env=env)
    return result.returncode, Path(log).read_text()


def through_signoff(name, crossing, names):
    """Benches at a locked corner with temperature and supply moved, by signoff's own --at."""
    out = OUT / name
    argv = ["signoff", "sim", str(CONFIG), *names, "--corner", crossing["corner"], "--samples", "2", "--out", str(out)]
    for setting in crossing["at"]:
        argv += ["--at", setting]
    code, text = run(argv, ROOT, OUT / f"{name}.log")
    return {"signoff exit": code, **{bench: figures(log.read_text())
                                     for bench in names for log in sorted(out.glob(f"spec/{bench}/*/*.log"))
                                     if log.name in ("run.log", "command.log")}}


def with_passives(name, crossing, names):
    """Benches on signoff's header for the corner with its passives swapped.

    The model bench's netlist from signoff serves every bench, because it holds every cell and strobe_gate's
    extraction.
    """
    out = OUT / name
    base = out / "base"
    argv = ["signoff", "sim", str(CONFIG), "rl", "model", "--corner", crossing["corner"], "--out", str(base)]
    code, _ = run(argv, ROOT, OUT / f"{name}.header.log")
    decks = sorted(base.glob(f"spec/rl/{crossing['corner']}*/run.sp"))
    netlists = sorted(base.glob(f"spec/model/{crossing['corner']}*/cells.spice"))
    if not decks or not netlists:
        raise CrossedError(f"signoff wrote no rl deck or model netlist for {crossing['corner']} (exit {code})")
    text = decks[0].read_text()
    header = swap_passives(text[:text.index(".include cells.spice")], crossing["passives"])
    cells = out / "cells.spice"
    shutil.copyfile(netlists[0], cells)
    (out / "header.spice").write_text(header)
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE).group(1)
    temp = re.search(r"^\.temp (\S+)", header, re.MULTILINE).group(1)
    results = {}
    for bench in names:
        folder = out / bench
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        write_start_up(folder)
        entry = benches()[bench]
        if "deck" in entry:
            deck = (ROOT / entry["deck"]).read_text()
            title, body = deck.split("\n", 1)
            (folder / "run.sp").write_text(f"{title}\n{header}.include {cells}\n{body}")
            code, log = run(["ngspice", "-b", "run.sp"], folder, folder / "run.log")
        else:
            env = os.environ | {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": crossing["corner"], "SIGNOFF_VDD": vdd,
                                "SIGNOFF_TEMP": temp, "SIGNOFF_SEED": "1", "SIGNOFF_HEADER": str(out / "header.spice"),
                                "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(folder)}
            code, log = run(["bash", "-c", entry["command"]], ROOT, folder / "command.log", env)
        results[bench] = {"exit": code, **figures(log)}
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--benches", default=",".join(DECKS + COMMANDS))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    args = parser.parse_args(argv)
    crossings = {name: CROSSINGS[name] for name in args.crossings.split(",")}
    names = args.benches.split(",")
    unknown = set(names) - set(benches())
    if unknown:
        raise SystemExit(f"crossed: no bench {sorted(unknown)} in {CONFIG.name}")
    OUT.mkdir(parents=True, exist_ok=True)

    def one(item):
        name, crossing = item
        return name, (through_signoff if "at" in crossing else with_passives)(name, crossing, names)

    with ThreadPoolExecutor(len(crossings)) as pool:
        results = dict(pool.map(one, crossings.items()))
    for name, found in results.items():
        print(f"== {name}")
        for bench, values in found.items():
            print(f"{bench}: {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
