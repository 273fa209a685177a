"""Known answers for the measurements of benches/retime.sp, on ideal stand-ins for the flop."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "retime.sp"

# ideal buffer for the clock driver, and gate capacitors for the kit devices of the load
COMMON = """
.subckt clock_driver in out vdd vss
eout out vss in vss 1
.ends clock_driver
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
cg g s 1f
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
cg g s 1f
.ends
.model bridge_in adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=1e-12 t_fall=1e-12)
.model buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
"""

# rising-edge flop, 103 ps from the ref crossing to q, with a load on ref
RISING = """
.subckt ref_retime ref d q vdd vss
{load}
abridge [ref d] [refd dd] bridge_in
abuffer refd clock buffer
aflop dd clock null null qd null flop
aout [qd] [q] bridge_out
.ends ref_retime
"""

# the same flop on the falling edge
FALLING = """
.subckt ref_retime ref d q vdd vss
cref ref vss 2f
abridge [ref d] [refd dd] bridge_in
ainvert refd clock invert
aflop dd clock null null qd null flop
aout [qd] [q] bridge_out
.ends ref_retime
"""

# d seen 1.5 ns late, so d 1 ns before an edge misses it
SLOW_SETUP = """
.model late_in adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1.5e-9 fall_delay=1.5e-9)
.subckt ref_retime ref d q vdd vss
cref ref vss 2f
abridge [ref] [refd] bridge_in
alate [d] [dd] late_in
abuffer refd clock buffer
aflop dd clock null null qd null flop
aout [qd] [q] bridge_out
.ends ref_retime
"""

# clock seen 0.5 ns late, so d 0.3 ns after an edge is still taken on it
SLOW_HOLD = """
.model late_clock d_buffer(rise_delay=0.5e-9 fall_delay=0.5e-9)
.subckt ref_retime ref d q vdd vss
cref ref vss 2f
abridge [ref d] [refd dd] bridge_in
abuffer refd clock late_clock
aflop dd clock null null qd null flop
aout [qd] [q] bridge_out
.ends ref_retime
"""

# q never leaves vss
STUCK = """
.subckt ref_retime ref d q vdd vss
cref ref vss 2f
rq q vss 1k
.ends ref_retime
"""


def run(tmp_path, standin):
    """Run the deck with its includes replaced by the stand-ins, and read its figures."""
    text = DECK.read_text()
    text = text.replace(".include spice/ref_retime.spice", standin)
    text = text.replace(".include $ROOT/benches/clock_driver.spice", COMMON)
    assert "ref_retime ref d q" in text and "clock_driver in out" in text
    (tmp_path / "retime.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "retime.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(retime_\w+) = (\S+)", done.stdout)}
    return done, figures


def test_ideal_flop_gives_its_own_delay_on_both_data_timings(tmp_path):
    done, figures = run(tmp_path, RISING.format(load="cref ref vss 2f"))
    assert done.returncode == 0, done.stdout + done.stderr
    for name in ("retime_delay_ps", "retime_delay_fall_ps", "retime_delay_early_ps", "retime_delay_early_fall_ps"):
        assert figures[name] == pytest.approx(103.5, abs=3)
    assert figures["retime_setup_ok"] == 1
    assert figures["retime_ref_load_ff"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("rise, fall", [("3e-15", "2e-15"), ("2e-15", "3e-15")])
def test_ref_load_takes_the_larger_edge_charge(tmp_path, rise, fall):
    load = f"bref ref vss i = {fall}*ddt(v(ref)) + ({rise} - {fall})*ddt(v(ref))*u(ddt(v(ref)))"
    done, figures = run(tmp_path, RISING.format(load=load))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["retime_ref_load_ff"] == pytest.approx(3.0, rel=0.02)


def test_falling_edge_flop_misses_the_rising_edges(tmp_path):
    done, figures = run(tmp_path, FALLING)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["retime_delay_ps"] > 5000
    assert figures["retime_delay_fall_ps"] > 5000
    assert figures["retime_setup_ok"] == 0


@pytest.mark.parametrize("standin", [SLOW_SETUP, SLOW_HOLD])
def test_late_data_or_late_clock_fails_setup(tmp_path, standin):
    done, figures = run(tmp_path, standin)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["retime_setup_ok"] == 0


def test_missing_q_edge_stops_the_deck(tmp_path):
    done, figures = run(tmp_path, STUCK)
    assert done.returncode == 1
    assert "error:" in done.stdout
    assert "retime_delay_ps" not in figures
