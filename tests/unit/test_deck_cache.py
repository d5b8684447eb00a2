#!/usr/bin/env python3
# Deck results kept by the hash of what the deck reads

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import corner_env  # noqa: E402
import deck_cache  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"test_deck_cache: {'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures += 1


CELLS = """* cells
.param unit=1
.subckt top a y vdd vss
Xinner a y vdd vss inner
.ends
.subckt inner a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt other a y vdd vss
N1 y a vss vss nmos_lvt l=20n
+ nfin=3
.ends
"""


def setup(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.pm").write_text("* models\n.param kit=1\n")
    (folder / "header.spice").write_text(f".include {folder / 'model.pm'}\n.temp 25\n.param vdd=0.7\n")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "tool.bin").write_bytes(b"\0binary")
    return folder / "cells.spice"


DECK = """title
.include {folder}/header.spice
.include {folder}/cells.spice
Xdut in out vdd 0 top
.tran 1p 10p
.control
run
wrdata wave.txt v(out)
.endc
.end
"""


def key_of(folder, deck=None, stop=False):
    text = (deck or DECK).format(folder=folder)
    return deck_cache.key(text, folder, folder / "cells.spice", [folder / "tool.bin"], stop)


def test_key(scratch):
    folder = scratch / "key"
    cells = setup(folder)
    first = key_of(folder)
    check("same inputs give the same key", first == key_of(folder))

    cells.write_text(CELLS.replace("nfin=3", "nfin=4"))
    check("a cell the deck does not use leaves the key", key_of(folder) == first)
    cells.write_text(CELLS.replace("nfin=2", "nfin=5"))
    check("a cell reached through another changes the key", key_of(folder) != first)
    cells.write_text(CELLS.replace(".param unit=1", ".param unit=2"))
    check("a line outside the cells changes the key", key_of(folder) != first)
    cells.write_text(CELLS.replace("* cells", "* cells, commented"))
    check("a comment leaves the key", key_of(folder) == first)
    cells.write_text(CELLS)

    (folder / "model.pm").write_text("* models\n.param kit=2\n")
    check("a file that an include includes changes the key", key_of(folder) != first)
    (folder / "model.pm").write_text("* models\n.param kit=1\n")
    check("the stop setting changes the key", key_of(folder, stop=True) != first)
    (folder / "tool.bin").write_bytes(b"\0other")
    check("the simulator's files change the key", key_of(folder) != first)
    (folder / "tool.bin").write_bytes(b"\0binary")
    check("a changed deck line changes the key", key_of(folder, DECK.replace("10p", "20p")) != first)
    check("the key is back after every change is undone", key_of(folder) == first)

    (folder / "model.pm").unlink()
    try:
        key_of(folder)
        check("a missing include gives no key", False)
    except deck_cache.NoKey as error:
        check("a missing include gives no key", "missing" in str(error), str(error))
    (folder / "model.pm").write_text("* models\n.param kit=1\n")

    cells.write_text(CELLS + ".subckt inner a y vdd vss\n.ends\n")
    try:
        key_of(folder)
        check("a cell defined twice gives no key", False)
    except deck_cache.NoKey:
        check("a cell defined twice gives no key", True)
    cells.write_text(CELLS.replace(".ends\n.subckt other", ".subckt other", 1))
    try:
        key_of(folder)
        check("a cell without .ends before the next gives no key", False)
    except deck_cache.NoKey:
        check("a cell without .ends before the next gives no key", True)


def test_keep_and_fetch(scratch):
    folder = scratch / "keep"
    setup(folder)
    root = folder / "_decks"
    text = DECK.format(folder=folder)
    (folder / "wave.txt").write_text("time v(out)\n0 0.35\n")
    deck_cache.keep(root, "k1", text, folder, 0, "run output\n")
    (folder / "wave.txt").write_text("changed\n")
    kept = deck_cache.fetch(root, "k1", text, folder)
    check("a kept run comes back with its status and output", kept == (0, "run output\n"), str(kept))
    check("a kept run puts its wave back", (folder / "wave.txt").read_text() == "time v(out)\n0 0.35\n")

    deck_cache.keep(root, "k1", text, folder, 1, "another output\n")
    check("a second keep leaves the first", deck_cache.fetch(root, "k1", text, folder) == (0, "run output\n"))

    (folder / "wave.txt").unlink()
    deck_cache.keep(root, "k2", text, folder, 1, "failed before wrdata\n")
    (folder / "wave.txt").write_text("stale\n")
    kept = deck_cache.fetch(root, "k2", text, folder)
    check("a run that wrote no wave removes a stale one", kept == (1, "failed before wrdata\n")
          and not (folder / "wave.txt").exists())

    check("an unknown key gives nothing", deck_cache.fetch(root, "k3", text, folder) is None)
    (root / "k1" / deck_cache.STATUS).write_text("zero\n")
    check("a garbled status gives nothing", deck_cache.fetch(root, "k1", text, folder) is None)


def test_runner(scratch):
    """A resistor divider through the characterisation's runner, once simulated and once from the cache."""
    folder = scratch / "runner"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n.subckt half a y vss\nR1 a y 1k\nR2 y vss 1k\n.ends\n")
    corner_env.write_spiceinit(folder)
    env = corner_env.CornerEnv("tt", 0.7, 1.0, header, netlist, folder)
    deck = folder / "divider.sp"
    deck.write_text("\n".join(["divider", f".include {header}", f".include {netlist}", "Vin a 0 {vdd}",
                               "Xh a y 0 half", ".tran 1p 5p", ".control", "run",
                               "wrdata divider.txt v(y)", ".endc", ".end", ""]))
    saved = characterise.DECK_CACHE
    characterise.DECK_CACHE = folder / "_decks"
    try:
        runner = characterise.Runner(env)
        code, first = runner.ngspice(deck, False)
        wave = (folder / "divider.txt").read_text()
        (folder / "divider.txt").unlink()
        again, second = runner.ngspice(deck, False)
        values = [float(line.split()[1]) for line in (folder / "divider.txt").read_text().splitlines()[1:]]
        check("the divider runs", code == 0 and values and all(abs(v - 0.35) < 1e-6 for v in values), str(values[:2]))
        check("the second run comes from the cache with the same output and wave",
              runner.kept == 1 and again == code and second == first
              and (folder / "divider.txt").read_text() == wave, f"{runner.kept} kept")
        netlist.write_text("* cells\n.subckt half a y vss\nR1 a y 1k\nR2 y vss 3k\n.ends\n")
        runner.ngspice(deck, False)
        values = [float(line.split()[1]) for line in (folder / "divider.txt").read_text().splitlines()[1:]]
        check("a changed cell simulates again", runner.kept == 1 and all(abs(v - 0.525) < 1e-6 for v in values),
              str(values[:2]))
    finally:
        characterise.DECK_CACHE = saved


def main():
    with tempfile.TemporaryDirectory() as scratch:
        test_key(Path(scratch))
        test_keep_and_fetch(Path(scratch))
        test_runner(Path(scratch))
    if failures:
        print(f"test_deck_cache: {failures} failed")
        return 1
    print("test_deck_cache: all passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
