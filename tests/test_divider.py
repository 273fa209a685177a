"""Known answers for the first-edge measurements of benches/divider.sp, on ideal stand-ins for the chain."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider.sp"

# bias, dividers, converters and kit devices as ideal parts
CHAIN = """
.model bridge_in adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
.model cml_out dac_bridge(out_low=1.2 out_high=1.8 t_rise=10e-12 t_fall=10e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
cg g s 1f
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
cg g s 1f
.ends

.subckt bias_gen en ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd vss
rvco ibias_vco vss 10k
rcp ibias_cp vss 10k
rcml vdd ibias_cml 20k
rpd ibias_pd vss 10k
rtop vdd vmid 10k
rbottom vmid vss 10k
.ends bias_gen

.subckt cml_div2 inp inn en outp outn ibias vdd vss
rbias ibias vss 20k
bin in vss v = 0.9 + 10 * (v(inp) - v(inn))
abridge [in] [clock] bridge_in
atoggle low clock null null high low flop
aout [high low] [outp outn] cml_out
.ends cml_div2

.subckt cml_to_cmos inp inn out en vdd vss
bout out vss v = v(vdd) / 2 * (1 + tanh(20 * (v(inp) - v(inn))))
.ends cml_to_cmos
"""

# counter with stage 2 preset, a synchroniser set on the first clk edge after rstb, and an output
# stage of its own delay
TSPC = """
.model output_stage {kind}(rise_delay={delay} fall_delay={delay})
.subckt tspc_div16 clk rstb out vdd vss
abridge [clk rstb] [clock released] bridge_in
ahold released reset invert
async released clock null reset synced null flop
aclear synced clear invert
astage1 low1 clock null clear high1 low1 flop
astage2 low2 low1 clear null high2 low2 flop
astage3 low3 low2 null clear high3 low3 flop
astage4 low4 low3 null clear high4 low4 flop
aoutput high4 outd output_stage
aout [outd synced] [out sync] bridge_out
.ends tspc_div16
"""

# ideal reset driver in place of the deck's kit-device one
DRIVER = """.subckt drv in out vdd vss
eout out vss in vss 1
.ends drv"""


def run(tmp_path, tspc):
    """Run the deck on the stand-ins and read its printed figures."""
    text = DECK.read_text()
    title, rest = text.split("\n", 1)
    driver = re.search(r"(?s)\.subckt drv .*?\.ends drv", rest)
    assert driver, "the deck's reset driver is not found"
    rest = rest.replace(driver.group(0), DRIVER)
    (tmp_path / "divider.sp").write_text(title + "\n" + CHAIN + tspc + rest)
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", done.stdout)}
    return done, figures


def test_first_edge_delay_follows_the_output_stage(tmp_path):
    print("divider deck: output stages of 300 and 600 ps, inverting, on an ideal counter")
    found = {}
    for delay in (300e-12, 600e-12):
        folder = tmp_path / f"{delay * 1e12:.0f}ps"
        folder.mkdir()
        done, figures = run(folder, TSPC.format(kind="d_inverter", delay=delay))
        assert done.returncode == 0, done.stdout + done.stderr
        assert figures["div_ratio"] == pytest.approx(32, abs=0.01)
        assert figures["tspc_delay_ps"] == pytest.approx(figures["tspc_first_edge_delay_ps"], abs=2)
        found[delay] = figures["tspc_first_edge_delay_ps"]
    assert found[300e-12] == pytest.approx(300 + 50, abs=25)
    assert found[600e-12] - found[300e-12] == pytest.approx(300, abs=2)


def test_output_low_in_reset_stops_the_deck(tmp_path):
    print("divider deck: a counter whose output starts low, as before the release moved to the rising edge")
    done, figures = run(tmp_path, TSPC.format(kind="d_buffer", delay=300e-12))
    assert done.returncode == 1
    assert "error: fb is not high in reset" in done.stdout
    assert "tspc_first_edge_delay_ps" not in figures


def test_stopped_output_stops_the_deck(tmp_path):
    print("divider deck: an output held high never gives its first rising edge")
    stuck = TSPC.replace("aout [outd synced] [out sync] bridge_out", "aout [synced] [sync] bridge_out\nrout out vdd 1k")
    done, figures = run(tmp_path, stuck.format(kind="d_inverter", delay=300e-12))
    assert done.returncode != 0
    assert "tspc_first_edge_delay_ps" not in figures
