# Results of characterisation decks, kept by a hash of everything a deck reads
#
# A deck's output depends only on its text, on the files it includes, on the subcircuits it uses and on
# the simulator and its start-up file. The key hashes exactly those, with the cell netlist reduced to the
# subcircuits that the deck instantiates (and those they instantiate), so a change to one cell reruns only
# the decks that hold it. A run that ngspice ended by itself is kept with its output and the files that
# its wrdata lines name; a run stopped from outside is never kept.

import hashlib
import os
import re
import shutil
import tempfile
from pathlib import Path

VERSION = "deck-cache 1"
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
WRDATA = re.compile(r"^[ \t]*wrdata[ \t]+(\S+)", re.MULTILINE | re.IGNORECASE)
OUTPUT = "output.txt"
STATUS = "status.txt"
FILES = "files"


class NoKey(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, without whole-line comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_cell(line):
    """Subcircuit named by an X line: its last token before the first name=value."""
    nodes = []
    for token in line.split()[1:]:
        if "=" in token or token.lower() == "params:":
            break
        nodes.append(token)
    return nodes[-1].lower() if nodes else None


def netlist_blocks(text):
    """({subcircuit: [lines]}, [lines outside every subcircuit]) of a cell netlist."""
    blocks, outside, current = {}, [], None
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NoKey(f"subcircuit {line.split()[1]} is defined inside {current}")
            current = line.split()[1].lower()
            if current in blocks:
                raise NoKey(f"subcircuit {current} is defined twice")
            blocks[current] = [line]
        elif head == ".ends":
            if current is None:
                raise NoKey(".ends outside a subcircuit")
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise NoKey(f"subcircuit {current} has no .ends")
    return blocks, outside


def used_cells(lines, blocks):
    """Names of the subcircuits that X lines reach, through the blocks, in sorted order."""
    found, waiting = set(), [instance_cell(line) for line in lines if line[:1].lower() == "x"]
    while waiting:
        name = waiting.pop()
        if name is None or name in found or name not in blocks:
            continue
        found.add(name)
        waiting += [instance_cell(line) for line in blocks[name] if line[:1].lower() == "x"]
    return sorted(found)


def file_digest(path, seen=()):
    """Digest of a file and of every file it includes, by content."""
    path = Path(path)
    if not path.is_file():
        raise NoKey(f"{path} is missing")
    if path.resolve() in seen:
        raise NoKey(f"{path} includes itself")
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    if b"\0" in data:
        return digest.hexdigest()
    text = data.decode(errors="replace")
    for name in INCLUDE.findall(text):
        nested = Path(name) if os.path.isabs(name) else path.parent / name
        digest.update(f"\ninclude {file_digest(nested, (*seen, path.resolve()))}".encode())
    return digest.hexdigest()


def key(text, workdir, netlist, tools, stop_at_fallback):
    """Hash of a deck run, or raises NoKey when something it reads cannot be hashed.

    netlist is the cell netlist, of which only the subcircuits that the deck uses count, and tools are
    the simulator's files (binary, compiled models) that do not show in the deck."""
    workdir, netlist = Path(workdir), Path(netlist).resolve()
    digest = hashlib.sha256(f"{VERSION}\nstop at fallback {bool(stop_at_fallback)}\n".encode())
    lines = logical_lines(text)
    blocks = outside = None
    for line in lines:
        found = INCLUDE.match(line)
        if not found:
            digest.update(f"line {line}\n".encode())
            continue
        name = found.group(1)
        path = Path(name) if os.path.isabs(name) else workdir / name
        if path.resolve() == netlist:
            if blocks is None:
                blocks, outside = netlist_blocks(netlist.read_text(errors="replace"))
            digest.update(b"cells\n")
            for line_outside in outside:
                digest.update(f"global {line_outside}\n".encode())
            for cell in used_cells(lines, blocks):
                digest.update(("cell " + "\n".join(blocks[cell]) + "\n").encode())
        else:
            digest.update(f"include {file_digest(path)}\n".encode())
    init = workdir / ".spiceinit"
    digest.update(f"spiceinit {file_digest(init) if init.is_file() else 'none'}\n".encode())
    for tool in tools:
        digest.update(f"tool {file_digest(tool)}\n".encode())
    return digest.hexdigest()[:32]


def written_files(text):
    return sorted(set(WRDATA.findall(text)))


def fetch(root, found, text, workdir):
    """(status, output) of a kept run with its files put back into workdir, or None."""
    folder = Path(root) / found
    try:
        status = int((folder / STATUS).read_text())
        output = (folder / OUTPUT).read_text()
        names = written_files(text)
        for name in names:
            kept = folder / FILES / name
            target = Path(workdir) / name
            if kept.is_file():
                shutil.copyfile(kept, target)
            elif target.exists():
                target.unlink()
    except (OSError, ValueError):
        return None
    return status, output


def keep(root, found, text, workdir, status, output):
    """Keep a finished run; a folder already kept under the key stays as it is."""
    root = Path(root)
    folder = root / found
    if folder.exists():
        return
    root.mkdir(parents=True, exist_ok=True)
    partial = Path(tempfile.mkdtemp(prefix=f".{found}.", dir=root))
    try:
        (partial / FILES).mkdir()
        for name in written_files(text):
            source = Path(workdir) / name
            if source.is_file():
                shutil.copyfile(source, partial / FILES / name)
        (partial / OUTPUT).write_text(output)
        (partial / STATUS).write_text(f"{status}\n")
        os.rename(partial, folder)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)
