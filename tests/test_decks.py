"""Deck runner of the command benches: parameters, logs and figures."""

import pytest

from dratank import decks


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.BenchError):
        decks.Corner.from_environment()


def test_stepping_messages_pass_only_before_the_stepping_completes():
    settled = "Note: Starting source stepping\nWarning: singular matrix:  check node x.p2\nNote: Source stepping completed\n"
    assert decks.simulation_errors(settled) == []
    assert decks.simulation_errors("Error: 1e7 out of range for cosh\nNote: Dynamic gmin stepping completed\n") == []
    late = settled + "Warning: singular matrix:  check node x.p2\n"
    assert len(decks.simulation_errors(late)) == 1
    assert len(decks.simulation_errors("Note: Starting source stepping\nWarning: singular matrix:  check node x.p2\n")) == 1
    rescued = "Warning: singular matrix:  check node x.p2\nWarning: source stepping failed\nNote: Transient op finished successfully\n"
    assert decks.simulation_errors(rescued) == []
    assert len(decks.simulation_errors(rescued.replace("finished successfully", "failed"))) == 1


def test_other_errors_always_void_the_run():
    log = "Error: 1e7 out of range for cosh\ndoAnalyses: TRAN:  Timestep too small\nNote: Source stepping completed\n"
    assert len(decks.simulation_errors(log)) == 1
    assert decks.simulation_errors("Error: unknown subckt: xdut vco_core\nNote: Source stepping completed\n")


def corner_in(folder):
    return decks.Corner("tt", 1.8, folder / "header.spice", folder / "netlist.spice", folder)


def test_deck_parameters_are_replaced_and_the_models_put_first(tmp_path):
    text = decks.deck_text(corner_in(tmp_path), "osc", {"band": 7, "vtune": 0.45})
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param band=7" in lines and ".param vtune=0.45" in lines and ".param vdd=1.8" in lines
    assert ".param band=16" not in lines and ".param tail=18" in lines


def test_deck_refuses_a_parameter_it_does_not_have(tmp_path):
    with pytest.raises(decks.BenchError):
        decks.deck_text(corner_in(tmp_path), "osc", {"bandwidth": 3})
    with pytest.raises(decks.BenchError):
        decks.deck_text(corner_in(tmp_path), "no_such_deck", {})


def test_printed_figures_reads_names_and_refuses_missing_or_repeated():
    log = "noise line\nthreshold_rise_v = 0.812\n  vt_low_v = 4.5e-01\nother = 3\n"
    assert decks.printed_figures(log, ["threshold_rise_v", "vt_low_v"]) == {"threshold_rise_v": 0.812, "vt_low_v": 0.45}
    with pytest.raises(decks.BenchError):
        decks.printed_figures(log, ["vt_high_v"])
    with pytest.raises(decks.BenchError):
        decks.printed_figures(log + "vt_low_v = 0.46\n", ["vt_low_v"])
    with pytest.raises(decks.BenchError):
        decks.printed_figures("vt_low_v = nan-ish\n", ["vt_low_v"])


def deck_folder(tmp_path, monkeypatch, deck):
    """A project with one bench deck and an empty header and netlist, as signoff would give them."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tiny.sp").write_text(deck)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.setattr(decks, "POOL", tmp_path / "pool")
    return decks.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run")


TINY = """* Divider
.param vdd=1.8
.param ratio=0.5
v1 top 0 {vdd}
r1 top mid {1k*(1-ratio)/ratio}
r2 mid 0 1k
.control
op
let half = v(mid)
echo half_v = $&half
.endc
.end
"""


def test_run_deck_runs_in_a_folder_of_its_own(tmp_path, monkeypatch):
    print("run_deck: two runs of one deck under two names keep their own folders and figures")
    corner = deck_folder(tmp_path, monkeypatch, TINY)
    first = decks.run_deck(corner, "tiny", {"ratio": 0.25}, "quarter")
    second = decks.run_deck(corner, "tiny", {"ratio": 0.75}, "three_quarters")
    assert first.folder == corner.folder / "quarter" and second.folder == corner.folder / "three_quarters"
    assert (first.folder / "quarter.sp").is_file() and (first.folder / "quarter.log").is_file()
    assert decks.printed_figures(first.log, ["half_v"])["half_v"] == pytest.approx(0.45)
    assert decks.printed_figures(second.log, ["half_v"])["half_v"] == pytest.approx(1.35)
    assert first.cpu >= 0


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    print("run_deck: a deck that names an unknown subcircuit fails the bench")
    corner = deck_folder(tmp_path, monkeypatch, TINY.replace("r2 mid 0 1k", "x2 mid 0 no_such_cell"))
    with pytest.raises(decks.BenchError):
        decks.run_deck(corner, "tiny", {})


def test_side_by_side_keeps_the_order_and_raises_after_all_end():
    print("side_by_side: results in call order, a failing call raised once the others have finished")
    import threading
    import time
    assert decks.side_by_side(lambda: (time.sleep(0.05), 1)[1], lambda: 2, lambda: 3) == [1, 2, 3]
    finished = threading.Event()

    def slow():
        time.sleep(0.1)
        finished.set()

    def broken():
        raise decks.BenchError("no deck")

    with pytest.raises(decks.BenchError):
        decks.side_by_side(broken, slow)
    assert finished.is_set()


def ended_pid():
    import subprocess
    process = subprocess.Popen(["true"])
    process.wait()
    return process.pid


def test_queue_takes_rank_then_arrival(tmp_path):
    import os
    print("first_in_queue: the lower rank heads the queue whatever the arrival, then the earlier arrival")
    queue = tmp_path / "queue"
    queue.mkdir()
    late_urgent, early_plain = queue / f"0-200-{decks.own_name()}-1", queue / f"2-100-{decks.own_name()}-2"
    for ticket in (early_plain, late_urgent):
        ticket.touch()
    assert decks.first_in_queue(queue, late_urgent) and not decks.first_in_queue(queue, early_plain)
    late_urgent.unlink()
    later_plain = queue / f"2-300-{decks.own_name()}-3"
    later_plain.touch()
    assert decks.first_in_queue(queue, early_plain) and not decks.first_in_queue(queue, later_plain)
    earlier_plain = queue / f"2-50-{decks.own_name()}-4"
    earlier_plain.touch()
    assert decks.first_in_queue(queue, earlier_plain) and not decks.first_in_queue(queue, early_plain)


def test_queue_drops_tickets_of_ended_processes_and_fails_on_a_stray_file(tmp_path):
    import os
    print("first_in_queue: a ticket left by an ended process is removed, a file that is no ticket fails")
    queue = tmp_path / "queue"
    queue.mkdir()
    orphan, mine = queue / f"0-1-{ended_pid()}-0-1", queue / f"2-2-{decks.own_name()}-1"
    orphan.touch()
    mine.touch()
    assert decks.first_in_queue(queue, mine) and not orphan.exists()
    (queue / "notes.txt").touch()
    with pytest.raises(decks.BenchError):
        decks.first_in_queue(queue, mine)


def live_name():
    return decks.own_name()


def test_live_entries_drops_ended_processes_and_fails_on_a_stray_name(tmp_path):
    print("live_entries: entries of live processes kept, those of ended ones and of a pid taken by a later process removed,"
          " a stray name fails")
    folder = tmp_path / "running"
    folder.mkdir()
    import os
    (folder / live_name()).touch()
    (folder / f"{ended_pid()}-0").touch()
    (folder / f"{os.getpid()}-1").touch()
    assert [m.group(0) for m in decks.live_entries(folder, decks.PID)] == [live_name()]
    assert sorted(entry.name for entry in folder.iterdir()) == [live_name()]
    assert decks.live_entries(tmp_path / "absent", decks.PID) == []
    (folder / "notes.txt").touch()
    with pytest.raises(decks.BenchError):
        decks.live_entries(folder, decks.PID)


def pool_with(tmp_path, monkeypatch, cores, shares=(), benches=0, running=0, dead_shares=(), leaving=0):
    pool = tmp_path / "pool"
    for folder in ("shares", "benches", "leaving", "running", "queue"):
        (pool / folder).mkdir(parents=True)
    # A live pid can stand for several entries only under distinct names, so each entry gets a child that waits
    import subprocess
    children = []
    for folder, count in (("benches", benches), ("running", running), ("leaving", leaving)):
        for _ in range(count):
            child = subprocess.Popen(["sleep", "30"])
            children.append(child)
            (pool / folder / decks.own_name(child.pid)).touch()
    for share in shares:
        child = subprocess.Popen(["sleep", "30"])
        children.append(child)
        (pool / "shares" / f"{decks.own_name(child.pid)}-{share}").touch()
    for share in dead_shares:
        (pool / "shares" / f"{ended_pid()}-0-{share}").touch()
    monkeypatch.setattr(decks, "POOL", pool)
    monkeypatch.setattr(decks, "CORES", cores)
    return pool, children


def stop(children):
    for child in children:
        child.terminate()
        child.wait()


def test_pool_runs_the_cores_less_the_shares_plus_the_command_benches(tmp_path, monkeypatch):
    print("pool_state: 8 cores, a share of 8 and 3 active benches give room for 3; shares of 6 and 2 with 5 benches, 5;"
          " a leaving bench holds its slot and lends nothing")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    pool, children = pool_with(tmp_path, monkeypatch, 8, shares=(8,), benches=3, running=2)
    try:
        assert decks.pool_state(pool) == (2, 3, 3, 8)
    finally:
        stop(children)
    pool, children = pool_with(tmp_path / "second", monkeypatch, 8, shares=(6, 2), benches=5, dead_shares=(4,))
    try:
        assert decks.pool_state(pool) == (0, 5, 5, 8)
    finally:
        stop(children)
    pool, children = pool_with(tmp_path / "third", monkeypatch, 8, shares=(8,), benches=2, leaving=1, running=1)
    try:
        assert decks.pool_state(pool) == (1, 2, 3, 8)
    finally:
        stop(children)


def test_pool_takes_signoff_default_share_under_a_run_that_registered_none(tmp_path, monkeypatch):
    print("signoff_share: no share registered gives all the cores under signoff and none outside it; the pool keeps one run")
    pool, children = pool_with(tmp_path, monkeypatch, 8, benches=2)
    try:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert decks.signoff_share(pool) == 8 and decks.pool_state(pool) == (0, 2, 2, 8)
        monkeypatch.delenv("SIGNOFF_DIR")
        assert decks.signoff_share(pool) == 0 and decks.pool_state(pool) == (0, 10, 2, 0)
    finally:
        stop(children)
    pool, children = pool_with(tmp_path / "second", monkeypatch, 4, shares=(4, 4))
    try:
        assert decks.pool_state(pool) == (0, -4, 0, 8)
    finally:
        stop(children)


def test_record_most_keeps_the_largest_of_each_count(tmp_path, monkeypatch):
    print("record_most: the most runs of the queue and the most with signoff's room beside them, not the last")
    pool, children = pool_with(tmp_path, monkeypatch, 8, shares=(8,))
    try:
        decks.record_most(pool, 2, 3, 8)
        assert (pool / "most").read_text() == "2 7\n"
        decks.record_most(pool, 5, 8, 8)
        assert (pool / "most").read_text() == "5 7\n"
        decks.record_most(pool, 1, 1, 8)
        assert (pool / "most").read_text() == "5 8\n"
        (pool / "most").write_text("five\n")
        with pytest.raises(decks.BenchError):
            decks.record_most(pool, 1, 1, 8)
    finally:
        stop(children)


def test_start_in_pool_waits_for_a_free_run_and_counts_its_own(tmp_path, monkeypatch):
    import subprocess
    print("start_in_pool: with no room the run waits until a queue run ends, then starts and is counted in POOL/running")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    pool, children = pool_with(tmp_path, monkeypatch, 2, shares=(2,), benches=1, running=1)
    monkeypatch.setattr(decks, "POLL_S", 0.05)
    import threading
    busy = [child for child in children if (pool / "running" / decks.own_name(child.pid)).exists()]
    threading.Timer(0.3, lambda: stop(busy)).start()
    try:
        process, running = decks.start_in_pool(["sleep", "0.2"], stdin=subprocess.DEVNULL)
        assert busy[0].poll() is not None, "the run started while the queue was full"
        assert running == 1 and process.entry == pool / "running" / decks.own_name(process.pid) and process.entry.exists()
        assert process.wait() == 0
        assert list((pool / "queue").iterdir()) == []
        assert (pool / "most").read_text() == "1 2\n"
    finally:
        stop(children)


def test_start_in_pool_puts_a_first_deck_ahead_of_earlier_ones(tmp_path, monkeypatch):
    import os
    import subprocess
    print("start_in_pool: a deck marked first starts ahead of a deck that queued earlier, which keeps its place")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    pool, children = pool_with(tmp_path, monkeypatch, 2)
    earlier = pool / "queue" / f"1-1-{decks.own_name()}-99"
    earlier.touch()
    try:
        process, _ = decks.start_in_pool(["true"], True, stdin=subprocess.DEVNULL)
        assert process.wait() == 0
        assert [entry.name for entry in (pool / "queue").iterdir()] == [earlier.name]
    finally:
        stop(children)


def test_command_bench_is_counted_only_under_signoff(tmp_path, monkeypatch):
    import os
    print("command_bench: the bench's entry stands in POOL/benches while it runs under signoff, and never outside it")
    monkeypatch.setattr(decks, "POOL", tmp_path / "pool")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with decks.command_bench():
        assert (tmp_path / "pool" / "benches" / decks.own_name()).exists()
    assert not (tmp_path / "pool" / "benches" / decks.own_name()).exists()
    assert not (tmp_path / "pool" / "leaving" / decks.own_name()).exists()
    monkeypatch.delenv("SIGNOFF_DIR")
    with decks.command_bench():
        assert not (tmp_path / "pool" / "benches" / decks.own_name()).exists()


def test_most_fails_on_a_missing_or_garbled_count_and_on_too_many(tmp_path, monkeypatch, capsys):
    print("main most: a missing or garbled count fails, as does a count over the cores")
    monkeypatch.setattr(decks, "POOL", tmp_path)
    monkeypatch.setattr(decks, "CORES", 8)
    assert decks.main(["most"]) == 1
    (tmp_path / "most").write_text("3\n")
    assert decks.main(["most"]) == 1
    (tmp_path / "most").write_text("3 9\n")
    assert decks.main(["most"]) == 1
    (tmp_path / "most").write_text("6 8\n")
    assert decks.main(["most"]) == 0
    assert "at most 6 ngspice runs of the queue" in capsys.readouterr().out


def test_command_bench_keeps_its_slot_until_the_queue_fits_without_it(tmp_path, monkeypatch):
    import os
    import threading
    print("command_bench: leaving with 2 queue runs on room for 1 without it, the bench waits in POOL/leaving until one ends")
    pool, children = pool_with(tmp_path, monkeypatch, 8, shares=(8,), benches=1, running=2)
    monkeypatch.setattr(decks, "POLL_S", 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = [child for child in children if (pool / "running" / decks.own_name(child.pid)).exists()]
    seen = []

    def end_one():
        seen.append((pool / "leaving" / decks.own_name()).exists())
        stop(runs[:1])

    timer = threading.Timer(0.4, end_one)
    try:
        with decks.command_bench():
            timer.start()
        assert seen == [True], "the bench left before the queue fitted without it"
        assert runs[0].poll() is not None
        assert not (pool / "leaving" / decks.own_name()).exists()
    finally:
        timer.cancel()
        stop(children)
