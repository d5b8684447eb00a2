#!/usr/bin/env python3
# Shared characterisation key and lock

import json
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import char_share  # noqa: E402
import corner_env  # noqa: E402

failures = 0


def check(name, condition, detail=""):
    global failures
    print(f"test_char_share: {'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures += 1


def make_env(folder, netlist_text, header_text=None, name="bench"):
    workdir = folder / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(header_text or "* tt\n.temp 25\n.param vdd=0.7\n")
    netlist = workdir / "cells.spice"
    netlist.write_text(netlist_text)
    return corner_env.CornerEnv("tt", 0.7, 1.0, header, netlist, workdir)


class FakeCharacterisation:
    """Writes a parameter file into the bench folder and counts its runs."""

    def __init__(self, text="delta_mv 12.5\n", error=None):
        self.runs = 0
        self.text = text
        self.error = error

    def __call__(self, env):
        self.runs += 1
        if self.error:
            raise self.error
        path = Path(env.workdir) / "model_params_tt.txt"
        path.write_text(self.text)
        return path


def quiet(message):
    print(f"  {message}")


CELLS = "* The cells of bench model\n.subckt inv a y vdd vss\nN1 y a vss vss nmos_lvt nfin=2\n.ends\n"


def test_key(folder):
    # comments differ between the benches' netlists, devices do not
    first, _ = char_share.key(make_env(folder, CELLS, name="model"))
    second, _ = char_share.key(make_env(folder, CELLS.replace("bench model", "bench lane"), name="lane"))
    check("key ignores comment lines", first is not None and first == second, f"{first} {second}")

    changed, _ = char_share.key(make_env(folder, CELLS.replace("nfin=2", "nfin=3"), name="fault"))
    check("a changed device changes the key", changed is not None and changed != first)

    hot, _ = char_share.key(make_env(folder, CELLS, "* tt\n.temp 125\n.param vdd=0.7\n", name="hot"))
    check("a changed header changes the key", hot is not None and hot != first)

    env = make_env(folder, CELLS, name="wires")
    env.wire_scale = 2.0
    wires, _ = char_share.key(env)
    check("the wire scale changes the key", wires is not None and wires != first)

    env = make_env(folder, CELLS, name="gone")
    env.netlist.unlink()
    missing, reason = char_share.key(env)
    check("a missing netlist gives no key", missing is None and "missing" in reason, reason)

    env = make_env(folder, CELLS, "* tt\n.include /nonexistent/7nm_TT.pm\n", name="model_gone")
    missing, reason = char_share.key(env)
    check("a missing model file gives no key", missing is None, reason)


def test_sharing(folder):
    root = folder / "_char"
    model = make_env(folder, CELLS, name="model")
    lane = make_env(folder, CELLS, name="lane")

    # first bench runs and publishes, second takes it
    work = FakeCharacterisation()
    first = char_share.parameters(model, work, quiet, root)
    check("first bench characterises", work.runs == 1 and first == model.workdir / "model_params_tt.txt")
    second = char_share.parameters(lane, work, quiet, root)
    check("second bench takes the shared result", work.runs == 1, f"{work.runs} runs")
    check("second bench holds its own copy", second == lane.workdir / "model_params_tt.txt"
          and second.read_text() == first.read_text())

    key, _ = char_share.key(model)
    shared = root / key

    # half-written result
    (shared / char_share.MARKER).unlink()
    (lane.workdir / "model_params_tt.txt").unlink()
    char_share.parameters(lane, work, quiet, root)
    check("no marker: the bench characterises itself", work.runs == 2, f"{work.runs} runs")

    # garbled marker
    (shared / char_share.MARKER).write_text("{\"key\": \"")
    char_share.parameters(lane, work, quiet, root)
    check("garbled marker: the bench characterises itself", work.runs == 3, f"{work.runs} runs")

    # parameter file cut short after the marker was written
    params = shared / "model_params_tt.txt"
    params.write_text(params.read_text()[:5])
    char_share.parameters(lane, work, quiet, root)
    check("truncated parameter file is not taken", work.runs == 4, f"{work.runs} runs")

    # marker of another key
    record = json.loads((shared / char_share.MARKER).read_text())
    record["key"] = "0" * len(key)
    (shared / char_share.MARKER).write_text(json.dumps(record))
    char_share.parameters(lane, work, quiet, root)
    check("marker of another key is not taken", work.runs == 5, f"{work.runs} runs")

    # a circuit change gets a folder of its own
    fault = make_env(folder, CELLS.replace("nfin=2", "nfin=3"), name="fault")
    char_share.parameters(fault, work, quiet, root)
    check("a changed circuit characterises again", work.runs == 6, f"{work.runs} runs")

    # a failed characterisation leaves nothing to take
    broken = make_env(folder, CELLS.replace("nfin=2", "nfin=4"), name="broken")
    failing = FakeCharacterisation(error=RuntimeError("ring stalled"))
    try:
        char_share.parameters(broken, failing, quiet, root)
        raised = False
    except RuntimeError:
        raised = True
    work_after = FakeCharacterisation()
    char_share.parameters(make_env(folder, CELLS.replace("nfin=2", "nfin=4"), name="broken2"), work_after, quiet,
                          root)
    check("a failed characterisation is not shared", raised and work_after.runs == 1)


def test_lock(folder):
    root = folder / "_char"
    model = make_env(folder, CELLS.replace("nfin=2", "nfin=5"), name="model")
    lane = make_env(folder, CELLS.replace("nfin=2", "nfin=5"), name="lane")
    read, write = os.pipe()
    child = os.fork()
    if child == 0:
        # hold the lock while characterising, then tell the parent it has started
        os.close(read)

        def slow(env):
            os.write(write, b"x")
            os.close(write)
            import time
            time.sleep(1.0)
            path = Path(env.workdir) / "model_params_tt.txt"
            path.write_text("from the child\n")
            return path
        char_share.parameters(model, slow, lambda message: None, root)
        os._exit(0)
    os.close(write)
    os.read(read, 1)
    os.close(read)
    work = FakeCharacterisation("from the parent\n")
    taken = char_share.parameters(lane, work, quiet, root)
    _, status = os.waitpid(child, 0)
    check("waiting bench takes the result of the bench holding the lock",
          status == 0 and work.runs == 0 and taken.read_text() == "from the child\n",
          f"{work.runs} runs, {taken.read_text().strip()!r}")


def test_doubled_ahead(folder):
    root = folder / "_char"
    header = "* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param wire_scale=1.0\n"
    cells = CELLS.replace("nfin=2", "nfin=6")
    single = make_env(folder, cells, header, name="ahead_model")
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(single.workdir)
    try:
        doubled = char_share.doubled_env(single)
        check("doubled env sets wire_scale 2.0 and nothing else",
              doubled is not None and doubled.wire_scale == 2.0
              and doubled.header.read_text() == header.replace("wire_scale=1.0", "wire_scale=2.0"))
        check("doubled env has the bench's netlist", doubled.netlist.read_text() == cells)

        # the key equals the one of a bench whose header says wire_scale 2.0 itself
        own = make_env(folder, cells, header.replace("wire_scale=1.0", "wire_scale=2.0"), name="ahead_lane2")
        own.wire_scale = 2.0
        check("doubled env keys as the doubled-wire bench", char_share.key(doubled)[0] == char_share.key(own)[0])

        doubled_env = single.wire_scale
        single.wire_scale = 2.0
        check("a doubled-wire bench runs nothing ahead", char_share.doubled_env(single) is None)
        single.wire_scale = doubled_env
        twice = make_env(folder, cells, header + ".param wire_scale=1.0\n", name="ahead_twice")
        check("a header that sets wire_scale twice runs nothing ahead", char_share.doubled_env(twice) is None)
        os.environ.pop("SIGNOFF_DIR")
        check("outside sign-off nothing runs ahead", char_share.doubled_env(single) is None)
        os.environ["SIGNOFF_DIR"] = str(single.workdir)

        # a bench that waits on its own lock runs the doubled one first, which a doubled bench then takes
        lane = make_env(folder, cells, header, name="ahead_lane")
        read, write = os.pipe()
        done_read, done_write = os.pipe()
        child = os.fork()
        if child == 0:
            os.close(read)
            os.close(done_write)

            def slow(env):
                os.write(write, b"x")
                os.close(write)
                os.read(done_read, 1)
                path = Path(env.workdir) / "model_params_tt.txt"
                path.write_text("single\n")
                return path
            char_share.parameters(lane, slow, lambda message: None, root)
            os._exit(0)
        os.close(write)
        os.close(done_read)
        os.read(read, 1)
        os.close(read)
        seen = []

        def counted(env):
            seen.append(env.wire_scale)
            if env.wire_scale == 2.0:
                os.write(done_write, b"x")
                os.close(done_write)
            path = Path(env.workdir) / "model_params_tt.txt"
            path.write_text(f"wire {env.wire_scale:g}\n")
            return path
        taken = char_share.parameters(single, counted, quiet, root)
        _, status = os.waitpid(child, 0)
        check("waiting bench ran the doubled one and took its own from the other bench",
              status == 0 and seen == [2.0] and taken.read_text() == "single\n", f"{seen} {taken.read_text()!r}")
        work = FakeCharacterisation()
        second = char_share.parameters(own, work, quiet, root)
        check("doubled-wire bench takes the result run ahead", work.runs == 0 and second.read_text() == "wire 2\n",
              f"{work.runs} runs, {second.read_text()!r}")
    finally:
        if previous is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = previous


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        test_key(folder)
        test_sharing(folder)
        test_lock(folder)
        test_doubled_ahead(folder)
    if failures:
        print(f"test_char_share: {failures} failed")
        return 1
    print("test_char_share: all passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
