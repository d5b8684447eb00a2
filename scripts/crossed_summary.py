#!/usr/bin/env python3
# Crossed-corner summary

import re
import sys
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) *= *([-+0-9.eE]+)\s*$")


def read_run(path):
    """Figures of one deck run and its exit status; a run without a status line is refused."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    figures = {}
    status = None
    for line in path.read_text().splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, value = found.group(1), found.group(2)
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} holds no number ({value})")
        if name == "status":
            status = int(number)
        else:
            figures[name] = number
    if status is None:
        raise ValueError(f"{path} has no status line")
    return status, figures


def summarise(paths):
    """Print one table a deck, figures by corner, and return the failed runs."""
    table = {}
    failed = []
    for path in paths:
        path = Path(path)
        corner, deck = path.parent.name, path.stem
        try:
            status, figures = read_run(path)
        except ValueError as error:
            failed.append(str(error))
            continue
        if status != 0:
            failed.append(f"{deck} at {corner}: exit {status}")
        elif not figures:
            failed.append(f"{deck} at {corner}: no figures")
        table.setdefault(deck, {})[corner] = figures
    for deck, runs in table.items():
        corners = list(runs)
        print(f"\n{deck}")
        print("| figure | " + " | ".join(corners) + " |")
        print("|---" * (len(corners) + 1) + "|")
        names = sorted({name for figures in runs.values() for name in figures})
        for name in names:
            cells = [f"{runs[c][name]:.4g}" if name in runs[c] else "-" for c in corners]
            print(f"| {name} | " + " | ".join(cells) + " |")
    return failed


def self_test():
    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        (root / "tt").mkdir()
        good = root / "tt" / "deck.txt"
        good.write_text("gain_db = 3.5\nstatus = 0\n")
        status, figures = read_run(good)
        assert status == 0 and figures == {"gain_db": 3.5}, figures
        for text, name in (("gain_db = 3.5\n", "no status"), ("", "empty")):
            bad = root / "tt" / "bad.txt"
            bad.write_text(text)
            try:
                read_run(bad)
                raise AssertionError(f"{name} accepted")
            except ValueError:
                pass
        failing = root / "tt" / "fail.txt"
        failing.write_text("status = 1\n")
        assert summarise([good, failing, root / "tt" / "missing.txt"]) and len(
            summarise([good, failing, root / "tt" / "missing.txt"])) == 2
        assert summarise([good]) == []
    print("crossed_summary: self-test passed")


def main():
    if sys.argv[1:] == ["--self-test"]:
        self_test()
        return 0
    failed = summarise(sys.argv[1:])
    for line in failed:
        print(f"crossed_summary: FAILED {line}")
    print(f"crossed_summary: {len(sys.argv) - 1 - len(failed)} runs read, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
