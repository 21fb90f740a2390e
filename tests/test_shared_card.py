# Shared corner result checks
import hashlib
import pickle
import subprocess
import sys
import threading
import types

import numpy as np
import pytest

from benches import shared, signoff_bench

KEY = "a" * 64
OTHER_KEY = "b" * 64


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A small project tree with one file in each source folder, and signoff's header and netlist files."""
    root = tmp_path / "project"
    for name in shared.SOURCES:
        (root / name).mkdir(parents=True)
        (root / name / "source.txt").write_text(f"{name} 1\n")
    (root / "signoff").mkdir()
    for name in shared.SETTINGS:
        (root / name).write_text(f"{name} 1\n")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (runs / "cells.spice").write_text("* The cells of bench model\n.subckt inv a y vdd vss\n.ends\n")
    for name in [name for name in list(sys.modules["os"].environ) if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(runs / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(runs / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(runs / "model"))
    return types.SimpleNamespace(root=root, runs=runs)


def test_key_holds_when_nothing_changes(project, monkeypatch):
    print("shared key: two calls on the same tree agree, also from another bench's run folder and netlist title, "
          "and with Python's caches")
    first = shared.key("tt", project.root)
    assert len(first) == 64
    assert shared.key("tt", project.root) == first
    monkeypatch.setenv("SIGNOFF_DIR", str(project.runs / "lane"))
    assert shared.key("tt", project.root) == first
    netlist = project.runs / "cells.spice"
    netlist.write_text(netlist.read_text().replace("bench model", "bench lane"))
    assert shared.key("tt", project.root) == first
    (project.root / "benches" / "__pycache__").mkdir()
    (project.root / "benches" / "__pycache__" / "source.cpython-311.pyc").write_bytes(b"\x00cache")
    assert shared.key("tt", project.root) == first


def edit(path, text="changed\n"):
    def change(project, monkeypatch):
        target = project.root / path if not path.startswith("runs/") else project.runs / path[5:]
        target.write_text(target.read_text() + text)
    return change


def add(path):
    def change(project, monkeypatch):
        (project.root / path).write_text("new\n")
    return change


def environment(name, value):
    def change(project, monkeypatch):
        monkeypatch.setenv(name, value)
    return change


CHANGES = {
    "a bench source": edit("benches/source.txt"),
    "a model source": edit("model/source.txt"),
    "an RTL source": edit("rtl/source.txt"),
    "a circuit": edit("circuits/source.txt"),
    "a card or case file": edit("tests/cases/source.txt"),
    "the cell list": edit("signoff/swaplane.toml"),
    "the corner table": edit("signoff/swaplane.limits.toml"),
    "a new bench file": add("benches/extra.py"),
    "signoff's header": edit("runs/header.spice", ".param extra=1\n"),
    "signoff's netlist": edit("runs/cells.spice", "rload y 0 rppd w=0.5u l=2u\n"),
    "a corner setting": environment("SIGNOFF_TEMP", "125"),
}


@pytest.mark.parametrize("change", CHANGES.values(), ids=CHANGES.keys())
def test_key_changes_with_every_input(project, monkeypatch, change):
    print("shared key: an edit of any source, card, setting, header or netlist gives another key")
    before = shared.key("tt", project.root)
    change(project, monkeypatch)
    assert shared.key("tt", project.root) != before


def test_key_changes_with_the_corner(project, monkeypatch):
    print("shared key: tt and ss differ, also when signoff's header is left out")
    assert shared.key("tt", project.root) != shared.key("ss", project.root)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name)
    assert shared.key("tt", project.root) != shared.key("ss", project.root)


def test_key_changes_with_the_file_split(project):
    print("shared key: moving text from one file into another is a change")
    before = shared.key("tt", project.root)
    (project.root / "model" / "source.txt").write_text("model")
    (project.root / "model" / "more.txt").write_text(" 1\n")
    assert shared.key("tt", project.root) != before


def test_key_needs_every_source_folder(project):
    print("shared key: a project without rtl/ has no key, so nothing is shared")
    (project.root / "rtl" / "source.txt").unlink()
    (project.root / "rtl").rmdir()
    with pytest.raises(shared.SharedError, match="no folder rtl"):
        shared.key("tt", project.root)


def counting(value):
    calls = []

    def compute():
        calls.append(1)
        return dict(value)
    return compute, calls


def test_second_caller_reads_the_first_result(tmp_path):
    print("shared result: the first caller computes and stores, the second reads the same result")
    compute, calls = counting(dict(figure=1.25, curve=np.arange(4.0)))
    first, how = shared.obtain(tmp_path / "tt", KEY, compute)
    assert how == "computed" and calls == [1]
    second, how = shared.obtain(tmp_path / "tt", KEY, lambda: pytest.fail("the second caller computed again"))
    assert how == "read"
    assert second["figure"] == 1.25 and list(second["curve"]) == [0.0, 1.0, 2.0, 3.0]


def waiting_caller(folder, compute, waiting):
    """A second caller started in a thread, which sets waiting once it finds the lock held."""
    outcome = {}

    def run():
        try:
            outcome["result"] = shared.obtain(folder, KEY, compute, lambda message: waiting.set())
        except Exception as error:
            outcome["error"] = error

    thread = threading.Thread(target=run)
    thread.start()
    return thread, outcome


def test_waiting_caller_reads_once_the_holder_stores(tmp_path):
    print("shared result: a caller that finds the lock held waits on it and reads the holder's result")
    folder = tmp_path / "tt"
    holding, waiting, later = threading.Event(), threading.Event(), {}

    def slow():
        holding.set()
        assert waiting.wait(60), "the second caller never found the lock held"
        return dict(figure=2.5)

    holder = threading.Thread(target=lambda: later.update(result=shared.obtain(folder, KEY, slow)))
    holder.start()
    assert holding.wait(60)
    thread, outcome = waiting_caller(folder, lambda: pytest.fail("the waiting caller computed"), waiting)
    holder.join(60)
    thread.join(60)
    assert later["result"] == (dict(figure=2.5), "computed")
    assert outcome["result"] == (dict(figure=2.5), "read")


def test_caller_computes_when_the_holder_fails(tmp_path):
    print("shared result: a holder that raises stores nothing, so the waiting caller computes")
    folder = tmp_path / "tt"
    holding, waiting, failed = threading.Event(), threading.Event(), []

    def broken():
        holding.set()
        assert waiting.wait(60)
        raise RuntimeError("ngspice failed")

    def hold():
        try:
            shared.obtain(folder, KEY, broken)
        except RuntimeError as error:
            failed.append(str(error))

    holder = threading.Thread(target=hold)
    holder.start()
    assert holding.wait(60)
    compute, calls = counting(dict(figure=3.0))
    thread, outcome = waiting_caller(folder, compute, waiting)
    holder.join(60)
    thread.join(60)
    assert failed == ["ngspice failed"]
    assert outcome["result"] == (dict(figure=3.0), "computed") and calls == [1]
    assert not list(folder.glob("*.tmp"))


HOLDER = """
import fcntl, sys
lock = open(sys.argv[1], "a")
fcntl.flock(lock, fcntl.LOCK_EX)
print("held", flush=True)
sys.stdin.read()
"""


def test_caller_computes_when_the_holding_process_dies(tmp_path):
    print("shared result: a holder killed before it stores releases the lock, and the waiting caller computes")
    folder = tmp_path / "tt"
    folder.mkdir()
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder / "lock")], stdin=subprocess.PIPE,
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        compute, calls = counting(dict(figure=4.0))
        waiting = threading.Event()
        thread, outcome = waiting_caller(folder, compute, waiting)
        assert waiting.wait(60)
        assert calls == []
        holder.kill()
        holder.wait()
        thread.join(60)
    finally:
        if holder.poll() is None:
            holder.kill()
    assert outcome["result"] == (dict(figure=4.0), "computed") and calls == [1]


def stored(tmp_path, value=None, key=KEY):
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    shared.store(folder / shared.RESULT, key, dict(figure=5.0) if value is None else value)
    return folder


def flip_payload(data):
    return data[:-3] + bytes([data[-3] ^ 0x01]) + data[-2:]


def forged(value):
    payload = pickle.dumps(value)
    return b"\n".join([shared.MAGIC, f"key {KEY}".encode(),
                       f"sha256 {hashlib.sha256(payload).hexdigest()}".encode(), payload])


DAMAGE = {
    "a flipped payload bit": (flip_payload, "does not match its sha256"),
    "a truncated payload": (lambda data: data[:-10], "does not match its sha256"),
    "a cut header": (lambda data: data[:20], "does not start as a stored shared result"),
    "an empty file": (lambda data: b"", "does not start as a stored shared result"),
    "another format": (lambda data: data.replace(shared.MAGIC, b"swaplane shared corner result 0"),
                       "does not start as a stored shared result"),
    "a payload that is not a pickle": (lambda data: forged(None)[:-len(pickle.dumps(None))] + b"junk",
                                       "does not match its sha256"),
    "a list in place of a result": (lambda data: forged([1, 2]), "holds a list"),
    "a result without its figures": (lambda data: forged(dict(other=1)), "has no figure"),
}


@pytest.mark.parametrize("damage, shown", DAMAGE.values(), ids=DAMAGE.keys())
def test_garbled_result_fails(tmp_path, damage, shown):
    print("shared result: a damaged stored result is an error, never read as a result or recomputed")
    folder = stored(tmp_path)
    path = folder / shared.RESULT
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(shared.SharedError, match=shown):
        shared.obtain(folder, KEY, lambda: pytest.fail("a garbled result was recomputed"), required=("figure",))


def test_unreadable_pickle_with_its_own_digest_fails(tmp_path):
    print("shared result: a payload that matches its digest but is no pickle is an error")
    folder = tmp_path / "tt"
    folder.mkdir()
    payload = b"not a pickle"
    (folder / shared.RESULT).write_bytes(b"\n".join([shared.MAGIC, f"key {KEY}".encode(),
                                                    f"sha256 {hashlib.sha256(payload).hexdigest()}".encode(),
                                                    payload]))
    with pytest.raises(shared.SharedError, match="cannot be read"):
        shared.obtain(folder, KEY, lambda: pytest.fail("recomputed"))


def test_result_of_another_key_is_never_read(tmp_path):
    print("shared result: a result stored under another key is refused, not used")
    folder = stored(tmp_path, key=OTHER_KEY)
    with pytest.raises(shared.SharedError, match="not aaaa"):
        shared.obtain(folder, KEY, lambda: pytest.fail("recomputed over another key's result"))


def test_place_names_corner_and_key(tmp_path):
    print("shared result: each corner and key has its own folder")
    assert shared.place(tmp_path, "tt", KEY) != shared.place(tmp_path, "ss", KEY)
    assert shared.place(tmp_path, "tt", KEY) != shared.place(tmp_path, "tt", OTHER_KEY)


def test_recorded_keeps_lines_from_every_thread(capsys):
    print("shared log: lines printed from worker threads are both shown and kept")
    with shared.recorded() as lines:
        worker = threading.Thread(target=lambda: print("worker line", flush=True))
        worker.start()
        worker.join()
        print("first", end="")
        print(" part")
        print("tail", end="")
    assert lines == ["worker line", "first part", "tail"]
    assert "worker line\nfirst part\ntail" in capsys.readouterr().out


# --- the benches on one shared part

def model_part(corner, folder, jobs, label):
    """What corner_part returns for the model bench, from stubs, with the card written in folder."""
    card_path = folder / f"card_{corner}.json"
    folder.mkdir(parents=True, exist_ok=True)
    card_path.write_text('{"corner": "tt"}\n')
    print(f"{label} {corner}: band 2 from the stubbed ring")
    sampler = dict(aperture_ps=20.0, clk_to_aperture_ps=35.0, trim_lsb_mv=1.2, offset_code0_mv=-3.0)
    found = types.SimpleNamespace(corner=corner, sampler=sampler, clock=dict(band=2), clock_found=dict(band=2),
                                  clock_error=None, seconds=dict(clock=100.0))
    figures = dict(jitter_ps=8.0, noise_mv=5.0, margin_offset_mv=0.6, centre_ps=300.0)
    trained = dict(training_word_clocks=14000, centre_error_ui=0.04,
                   lanes=[dict(lane=0, band=2, detune=33, rot=1, trims=[1, 2, 3, 4])])
    return dict(found=found, figures=figures, bathtub=dict(phase_ui=np.linspace(0, 1, 5)), card=card_path,
                card_figures=dict(window_ui=0.7), trained=trained)


def test_second_bench_reads_the_first_benches_part(tmp_path, monkeypatch, capsys):
    print("shared part: the model bench computes it, the lane bench reads it, replays its log and copies the card")
    calls = []
    monkeypatch.setattr(signoff_bench, "corner_part",
                        lambda *arguments: calls.append(arguments[3]) or model_part(*arguments))
    store = tmp_path / "shared"
    first = signoff_bench.shared_part("tt", tmp_path / "model", 2, "model", store)
    out = capsys.readouterr().out
    assert "model tt: computed the shared part" in out and "model tt: band 2 from the stubbed ring" in out
    second = signoff_bench.shared_part("tt", tmp_path / "lane", 2, "lane", store)
    out = capsys.readouterr().out
    assert calls == ["model"]
    assert "lane tt: read the shared part from" in out and "which the model bench computed" in out
    assert "model tt: band 2 from the stubbed ring" in out
    assert second["figures"] == first["figures"] and second["trained"] == first["trained"]
    assert (tmp_path / "lane" / "card_tt.json").read_text() == '{"corner": "tt"}\n'
    assert (tmp_path / "model" / "card_tt.json").read_text() == '{"corner": "tt"}\n'
    assert len(list(store.iterdir())) == 1


def test_model_bench_prints_the_same_figures_when_it_reads(tmp_path, monkeypatch):
    print("shared part: the model bench's figures are the same whether it computed the part or read it")
    calls = []
    monkeypatch.setattr(signoff_bench, "corner_part",
                        lambda *arguments: calls.append(arguments[3]) or model_part(*arguments))
    store = tmp_path / "shared"
    computed, failure = signoff_bench.model_bench("tt", tmp_path / "first", 2, True, True, store=store)
    assert failure is None
    read, failure = signoff_bench.model_bench("tt", tmp_path / "second", 2, True, True, store=store)
    assert failure is None and calls == ["model"]
    for figures in (computed, read):
        del figures["cpu_s"], figures["wall_s"]
    assert read == computed
    assert computed["training_word_clocks"] == 14000 and computed["lane0_detune"] == 33
    assert computed["lane0_trim_s3"] == 4 and computed["aperture_ps"] == 20.0
    assert (tmp_path / "second" / "bathtub.npz").exists()


def test_bench_without_a_store_computes_in_its_own_folder(tmp_path, monkeypatch):
    print("shared part: without a store every call computes, and nothing is stored")
    calls = []
    monkeypatch.setattr(signoff_bench, "corner_part",
                        lambda *arguments: calls.append(arguments[1]) or model_part(*arguments))
    signoff_bench.shared_part("tt", tmp_path / "one", 2, "lane", None)
    signoff_bench.shared_part("tt", tmp_path / "two", 2, "model", None)
    assert calls == [tmp_path / "one", tmp_path / "two"]
    assert not list(tmp_path.rglob(shared.RESULT))


@pytest.mark.parametrize("bench, argv", [("lane", ["lane"]), ("model", ["model", "--card"])])
def test_bench_fails_on_a_garbled_shared_part(tmp_path, monkeypatch, capsys, bench, argv):
    print(f"shared part: the {bench} bench exits non-zero on a garbled stored part and computes nothing")
    monkeypatch.setattr(shared, "STORE", tmp_path / "shared")
    monkeypatch.setattr(shared, "key", lambda corner: KEY)
    monkeypatch.setattr(signoff_bench, "corner_part", lambda *arguments: pytest.fail("the part was recomputed"))
    monkeypatch.delenv("SWAPLANE_TIMES", raising=False)
    folder = shared.place(tmp_path / "shared", "tt", KEY)
    folder.mkdir(parents=True)
    (folder / shared.RESULT).write_bytes(forged(dict(found=None))[:-4])
    run = signoff_bench.main if bench == "lane" else signoff_bench.model_main
    assert run(argv + ["--corner", "tt", "--folder", str(tmp_path / bench)]) == 1
    captured = capsys.readouterr()
    assert f"{bench} bench failed" in captured.err and "is garbled" in captured.err
    assert " = " not in captured.out
