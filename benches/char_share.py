# Characterisation shared between benches

import fcntl
import hashlib
import json
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner_env  # noqa: E402

MARKER = "done.json"
LOCK = "lock"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.MULTILINE | re.IGNORECASE)

# The configuration runs every corner at single and at doubled wire loads, and signoff starts the doubled-wire runs
# after the single-wire model runs. A bench at single wire loads that finds its characterisation held by another
# bench therefore runs the doubled-wire one of its corner meanwhile, in a folder of its own.
DOUBLED_WIRE_SCALE = 2.0
DOUBLED_FOLDER = "wire2_char"
WIRE_PARAM = re.compile(r"^(\s*\.param\s+wire_scale\s*=\s*)(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)


class NoKey(Exception):
    pass


def spice_text(path):
    """Deck text without whole-line comments and blank lines, which ngspice ignores in an included file."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line.rstrip() for line in lines if line.strip() and not line.lstrip().startswith("*"))


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def inputs(env):
    """(label, path, kind) of every file the characterisation reads, kind 'spice' or 'bytes'."""
    benches = ROOT / "benches"
    found = [("header", Path(env.header), "spice"), ("netlist", Path(env.netlist), "spice")]
    for name in ("characterise.py", "ring.py", "corner_env.py", "char_share.py", "deck_cache.py"):
        found.append((f"benches/{name}", benches / name, "bytes"))
    for path in sorted((benches / "char").glob("*.sp")) + sorted((ROOT / "circuits").glob("*.sp")):
        found.append((str(path.relative_to(ROOT)), path, "bytes"))
    found.append(("channel", ROOT / "build" / "channel" / "channel_trace.sp", "bytes"))

    # device models that the header includes, and the compiled BSIM-CMG
    for include in INCLUDE.findall(Path(env.header).read_text()):
        found.append((f"include {include}", Path(include), "bytes"))
    found.append(("osdi", Path(corner_env.pdk_root()) / corner_env.OSDI, "bytes"))

    simulator = shutil.which("ngspice")
    if simulator is None:
        raise NoKey("ngspice is not on the path")
    found.append(("ngspice", Path(simulator).resolve(), "bytes"))
    return found


def key(env):
    """(hash of the corner and of every input of the characterisation, None), or (None, reason) when an input
    cannot be read."""
    digest = hashlib.sha256()
    digest.update(f"corner {env.corner} vdd {env.vdd!r} wire_scale {env.wire_scale!r}\n".encode())
    try:
        for label, path, kind in inputs(env):
            if not path.is_file():
                raise NoKey(f"{path} is missing")
            value = hashlib.sha256(spice_text(path).encode()).hexdigest() if kind == "spice" else file_digest(path)
            digest.update(f"{label} {value}\n".encode())
    except (OSError, UnicodeDecodeError, NoKey, SystemExit) as error:
        return None, str(error)
    return digest.hexdigest()[:24], None


def shared_root(env):
    """_char beside the bench folders of a sign-off run, or build/_char outside signoff."""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir and Path(signoff_dir).resolve() == Path(env.workdir).resolve():
        return Path(signoff_dir).resolve().parent.parent / "_char"
    return ROOT / "build" / "_char"


def doubled_env(env):
    """The bench's corner at doubled wire loads, with its header and netlist in a folder of its own, or None.

    Only a bench of a sign-off run at single wire loads has one, and only when its header sets wire_scale once."""
    if not os.environ.get("SIGNOFF_DIR") or env.wire_scale != 1.0:
        return None
    text = Path(env.header).read_text()
    found = WIRE_PARAM.findall(text)
    if len(found) != 1 or float(found[0][1]) != 1.0:
        return None
    workdir = Path(env.workdir) / DOUBLED_FOLDER
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / Path(env.header).name
    header.write_text(WIRE_PARAM.sub(lambda match: f"{match.group(1)}{DOUBLED_WIRE_SCALE!r}", text))
    netlist = workdir / Path(env.netlist).name
    shutil.copyfile(env.netlist, netlist)
    corner_env.write_spiceinit(workdir)
    return corner_env.CornerEnv(env.corner, env.vdd, DOUBLED_WIRE_SCALE, header, netlist, workdir)


def characterise_and_publish(env, characterise, folder, found):
    """Run the characterisation in env.workdir, publish it under the key and return its parameter file."""
    before = os.times()
    params = Path(characterise(env))
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    publish(folder, found, params, env.workdir, cpu)
    return params


def run_if_free(env, characterise, say, root):
    """Characterise env and share it, unless it is finished or another bench holds it; True if it ran here."""
    found, reason = key(env)
    if found is None:
        say(f"characterisation at wire scale {env.wire_scale:g}: no key ({reason}), not run ahead")
        return False
    folder = root / found
    try:
        folder.mkdir(parents=True, exist_ok=True)
        lock = open(folder / LOCK, "a")
    except OSError as error:
        say(f"characterisation at wire scale {env.wire_scale:g}: {folder} cannot be opened ({error}), not run ahead")
        return False
    with lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False
        if read_marker(folder, found)[0] is not None:
            return False
        say(f"characterisation at wire scale {env.wire_scale:g}: running it ahead in {env.workdir}")
        characterise_and_publish(env, characterise, folder, found)
        say(f"characterisation at wire scale {env.wire_scale:g}: shared in {folder}")
        return True


def read_marker(folder, expected_key):
    """Parameter file of a finished characterisation in folder, or None with the reason."""
    marker = folder / MARKER
    if not marker.is_file():
        return None, "no finished characterisation"
    try:
        record = json.loads(marker.read_text())
        name, digest, stored_key = record["params"], record["sha256"], record["key"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return None, f"garbled marker ({error})"
    if stored_key != expected_key:
        return None, f"marker for key {stored_key}"
    if not isinstance(name, str) or "/" in name or not name:
        return None, "garbled marker (parameter file name)"
    params = folder / name
    if not params.is_file():
        return None, f"{name} is missing"
    if file_digest(params) != digest:
        return None, f"{name} differs from its marker"
    return record, None


def publish(folder, expected_key, params, source_dir, cpu):
    """Copy a finished parameter file into folder and write the marker last."""
    marker = folder / MARKER
    if marker.exists():
        marker.unlink()
    target = folder / Path(params).name
    partial = folder / (target.name + ".partial")
    shutil.copyfile(params, partial)
    os.replace(partial, target)
    record = {"key": expected_key, "params": target.name, "sha256": file_digest(target),
              "folder": str(source_dir), "cpu_s": round(cpu, 1)}
    partial = folder / (MARKER + ".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, marker)


def parameters(env, characterise, say, root=None):
    """Parameter file at the corner in the bench's own folder, from the shared characterisation when one
    with the same key has finished, else from a characterisation that this bench runs and then shares.

    characterise(env) runs the characterisation in env.workdir and returns the parameter file."""
    workdir = Path(env.workdir)
    found, reason = key(env)
    if found is None:
        say(f"characterisation: no key ({reason}), so it runs here and is not shared")
        return Path(characterise(env))
    folder = (root or shared_root(env)) / found
    try:
        folder.mkdir(parents=True, exist_ok=True)
        lock = open(folder / LOCK, "a")
    except OSError as error:
        say(f"characterisation: {folder} cannot be opened ({error}), so it runs here and is not shared")
        return Path(characterise(env))

    with lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            doubled = doubled_env(env)
            if doubled is not None:
                say(f"characterisation: another bench holds {folder}, so the doubled-wire one runs first")
                try:
                    run_if_free(doubled, characterise, say, root or shared_root(env))
                except Exception as error:  # noqa: BLE001
                    # the doubled-wire bench runs it again and fails on its own
                    say(f"characterisation at wire scale {doubled.wire_scale:g} failed ahead: {error}")
            say(f"characterisation: another bench holds {folder}, waiting for it")
            fcntl.flock(lock, fcntl.LOCK_EX)
        record, reason = read_marker(folder, found)
        if record is not None:
            own = workdir / record["params"]
            shutil.copyfile(folder / record["params"], own)
            if file_digest(own) != record["sha256"]:
                raise OSError(f"{own} differs from {folder / record['params']}")
            say(f"characterisation: taken from the run in {record.get('folder', 'another folder')} "
                f"({record.get('cpu_s', 'unknown')} CPU s there), shared in {folder}")
            return own

        say(f"characterisation: running it here ({reason} in {folder})")
        params = characterise_and_publish(env, characterise, folder, found)
        say(f"characterisation: ran here in {workdir}, shared in {folder}")
        return params
