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


def fake_proc(tmp_path, stats):
    proc = tmp_path / "proc"
    proc.mkdir()
    (proc / "self").mkdir()
    for pid, stat in stats.items():
        (proc / str(pid)).mkdir()
        if stat is not None:
            (proc / str(pid) / "stat").write_text(stat)
    return proc


def test_ngspice_runs_counts_live_ngspice_only(tmp_path):
    print("ngspice_runs: live ngspice processes counted, zombies, other commands and ended processes left out")
    proc = fake_proc(tmp_path, {10: "10 (ngspice) R 1 2 3\n", 11: "11 (ngspice) Z 1 2 3\n", 12: "12 (python3) S 1 2 3\n",
                                13: "13 (ngspice) S 1 2 3\n", 14: "14 (ng spice) R 1\n", 15: None})
    assert decks.ngspice_runs(proc) == 2


def test_ngspice_runs_fails_on_a_garbled_stat(tmp_path):
    print("ngspice_runs: a stat line that can't be read fails")
    with pytest.raises(decks.BenchError):
        decks.ngspice_runs(fake_proc(tmp_path, {10: "10 (ngspice) R 1\n", 11: "garbage\n"}))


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
    late_urgent, early_plain = queue / f"0-200-{os.getpid()}-1", queue / f"2-100-{os.getpid()}-2"
    for ticket in (early_plain, late_urgent):
        ticket.touch()
    assert decks.first_in_queue(queue, late_urgent) and not decks.first_in_queue(queue, early_plain)
    late_urgent.unlink()
    later_plain = queue / f"2-300-{os.getpid()}-3"
    later_plain.touch()
    assert decks.first_in_queue(queue, early_plain) and not decks.first_in_queue(queue, later_plain)
    earlier_plain = queue / f"2-50-{os.getpid()}-4"
    earlier_plain.touch()
    assert decks.first_in_queue(queue, earlier_plain) and not decks.first_in_queue(queue, early_plain)


def test_queue_drops_tickets_of_ended_processes_and_fails_on_a_stray_file(tmp_path):
    import os
    print("first_in_queue: a ticket left by an ended process is removed, a file that is no ticket fails")
    queue = tmp_path / "queue"
    queue.mkdir()
    orphan, mine = queue / f"0-1-{ended_pid()}-1", queue / f"2-2-{os.getpid()}-1"
    orphan.touch()
    mine.touch()
    assert decks.first_in_queue(queue, mine) and not orphan.exists()
    (queue / "notes.txt").touch()
    with pytest.raises(decks.BenchError):
        decks.first_in_queue(queue, mine)


def test_start_in_pool_waits_for_a_free_core(tmp_path, monkeypatch):
    import subprocess
    print("start_in_pool: with one core, the run starts only once no ngspice runs, and its ticket leaves the queue")
    seen = iter([1, 1, 0, 1])
    calls = []

    def runs():
        calls.append(1)
        return next(seen)

    monkeypatch.setattr(decks, "POOL", tmp_path / "pool")
    monkeypatch.setattr(decks, "CORES", 1)
    monkeypatch.setattr(decks, "POLL_S", 0)
    monkeypatch.setattr(decks, "ngspice_runs", runs)
    process, running = decks.start_in_pool(["true"], stdin=subprocess.DEVNULL)
    assert process.wait() == 0
    assert len(calls) == 4 and running == 1
    assert list((tmp_path / "pool" / "queue").iterdir()) == []


def test_keep_writes_the_most_going_after_its_pauses_and_seen_before(tmp_path, monkeypatch):
    print("keep: the file holds the most runs going after the pauses and the most seen before, not the last")
    def runs(count):
        return [(pid, "R", pid, True) for pid in range(1, count + 1)]

    seen = iter([runs(2), runs(5), runs(3)])

    class Stop(Exception):
        pass

    def processes():
        try:
            return next(seen)
        except StopIteration:
            raise Stop from None

    monkeypatch.setattr(decks, "ngspice_processes", processes)
    monkeypatch.setattr(decks, "_signal_to", lambda pid, stop: None)
    monkeypatch.setattr(decks, "KEEP_S", 0)
    with pytest.raises(Stop):
        decks.keep(tmp_path / "most.txt", cores=4)
    assert (tmp_path / "most.txt").read_text() == "4 5\n"


def test_start_in_pool_puts_a_first_deck_ahead_of_earlier_ones(tmp_path, monkeypatch):
    import os
    import subprocess
    print("start_in_pool: a deck marked first starts ahead of a deck that queued earlier, which keeps its place")
    queue = tmp_path / "pool" / "queue"
    queue.mkdir(parents=True)
    earlier = queue / f"1-1-{os.getpid()}-99"
    earlier.touch()
    monkeypatch.setattr(decks, "POOL", tmp_path / "pool")
    monkeypatch.setattr(decks, "CORES", 2)
    monkeypatch.setattr(decks, "ngspice_runs", lambda: 0)
    process, _ = decks.start_in_pool(["true"], True, stdin=subprocess.DEVNULL)
    assert process.wait() == 0
    assert [entry.name for entry in queue.iterdir()] == [earlier.name]


def test_ngspice_processes_marks_our_runs_by_their_environment(tmp_path):
    print("ngspice_processes: live ngspice with its state and start, ours told by DRATANK_DECK=1 in its environment")
    tail = " 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 {start} 20\n"
    proc = fake_proc(tmp_path, {10: "10 (ngspice) R" + tail.format(start=500), 11: "11 (ngspice) T" + tail.format(start=700),
                                12: "12 (ngspice) Z" + tail.format(start=800), 13: "13 (python3) S" + tail.format(start=900)})
    (proc / "10" / "environ").write_bytes(b"HOME=/x\0DRATANK_DECK=1\0")
    (proc / "11" / "environ").write_bytes(b"HOME=/x\0DRATANK_DECK=10\0")
    assert sorted(decks.ngspice_processes(proc)) == [(10, "R", 500, True), (11, "T", 700, False)]


def test_keep_step_pauses_our_youngest_and_resumes_our_oldest():
    print("keep_step: with 2 cores, 4 runs going pause our two youngest; 1 going resumes our oldest paused run")
    sent = []
    going = [(1, "R", 100, False), (2, "S", 400, True), (3, "R", 300, True), (4, "R", 200, True)]
    assert decks.keep_step(going, 2, lambda pid, stop: sent.append((pid, stop))) == (4, 2)
    assert sent == [(2, True), (3, True)]
    # Signoff's own run pauses only after all of ours, even when it is the youngest
    sent.clear()
    assert decks.keep_step([(1, "R", 900, False), (2, "R", 100, True), (3, "R", 50, True)], 2,
                           lambda pid, stop: sent.append((pid, stop))) == (3, 2)
    assert sent == [(2, True)]
    sent.clear()
    assert decks.keep_step([(1, "R", 900, False), (2, "R", 100, True), (8, "R", 300, False), (9, "R", 800, False)], 1,
                           lambda pid, stop: sent.append((pid, stop))) == (4, 1)
    assert sent == [(2, True), (1, True), (9, True)]
    # The oldest paused runs resume first, signoff's as well as ours
    sent.clear()
    paused = [(1, "R", 100, False), (5, "T", 600, True), (6, "T", 500, True), (7, "T", 50, False)]
    assert decks.keep_step(paused, 3, lambda pid, stop: sent.append((pid, stop))) == (1, 3)
    assert sent == [(7, False), (6, False)]
    sent.clear()
    assert decks.keep_step([(1, "R", 1, True), (2, "R", 2, True)], 2, lambda pid, stop: sent.append((pid, stop))) == (2, 2)
    assert sent == []
