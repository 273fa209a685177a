"""Power bench against the top level of the loop."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "dratank.spice"
BENCH = ROOT / "benches" / "power.sp"


def statements(path):
    """Lines of a deck with continuations joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def instances(lines):
    """Subcircuit instances and wire loads, by name: their nodes and their cell or value."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith(("x", "cw_")):
            if words[0] in found:
                raise ValueError(f"{words[0]} appears twice")
            found[words[0]] = words[1:]
    return found


def top_level(lines):
    inside = False
    body = []
    for line in lines:
        if line.lower().startswith(".subckt dratank "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise ValueError("no dratank subcircuit")
    return body


def meters(lines):
    """Supply meters of the bench, name to the node that they feed."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("vm_"):
            if words[1:4:2] != ["vdd", "0"]:
                raise ValueError(f"{words[0]} is not a zero-volt meter from vdd")
            found[words[0][3:]] = words[2]
    return found


def check_blocks(top_path, bench_path):
    top = instances(top_level(statements(top_path)))
    bench = instances(statements(bench_path))
    supplies = set(meters(statements(bench_path)).values())
    for name, words in top.items():
        assert name in bench, f"{name} of the top level is missing from the power bench"
        mapped = ["vdd" if node in supplies else node for node in bench[name]]
        assert mapped == words, f"{name} differs: {bench[name]} against {words}"


def check_meters(top_path, bench_path):
    lines = statements(bench_path)
    feeds = meters(lines)
    bench = instances(lines)
    for name in instances(top_level(statements(top_path))):
        if name.startswith("x"):
            assert "vdd" not in bench[name], f"{name} draws on vdd past the meters"
            assert set(bench[name]) & set(feeds.values()), f"{name} is on no meter"
    read = [line for line in lines if line.startswith("foreach block")]
    assert len(read) == 2
    for line in read:
        assert sorted(line.split()[2:]) == sorted(feeds), "a meter is left out of the sums"


def planted(tmp_path, old, new):
    text = BENCH.read_text()
    assert old in text
    path = tmp_path / "power.sp"
    path.write_text(text.replace(old, new))
    return path


def test_bench_holds_every_block_and_wire_load_of_the_top_level():
    print("comparing the power bench with spice/dratank.spice")
    check_blocks(TOP, BENCH)


def test_every_block_draws_on_a_meter_and_every_meter_is_read():
    print("checking the meters of the power bench")
    check_meters(TOP, BENCH)


def test_a_changed_connection_is_found(tmp_path):
    print("planting a swapped pump input")
    with pytest.raises(AssertionError):
        check_blocks(TOP, planted(tmp_path, "xcp up upb dn dnb", "xcp upb up dn dnb"))


def test_a_block_past_the_meters_is_found(tmp_path):
    print("planting a block on the bare supply")
    with pytest.raises(AssertionError):
        check_meters(TOP, planted(tmp_path, "vdd_peak vss peak_detector", "vdd vss peak_detector"))


def test_a_meter_left_out_of_the_sums_is_found(tmp_path):
    print("planting a meter that no sum reads")
    with pytest.raises(AssertionError):
        check_meters(TOP, planted(tmp_path, "vm_retime vdd vdd_retime 0", "vm_retime vdd vdd_retime 0\nvm_spare vdd vdd_spare 0"))


def test_a_garbled_top_level_fails(tmp_path):
    print("reading a top level without its subcircuit")
    broken = tmp_path / "dratank.spice"
    broken.write_text("* empty\nxbias a b c bias_gen\n")
    with pytest.raises(ValueError):
        top_level(statements(broken))
