"""Block characterisation, loop model and transistor loop at one corner."""

import dataclasses
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, model
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 100e6
DIVIDE = 32
TARGET_HZ = DIVIDE * REFERENCE_HZ
SETPOINT_DEFAULT = 5         # peak detector code of 0.80 V, the swing at the K_TAIL null of the typical-corner sweep
ICP_CODE = 1                 # 350 uA
LOOP_CYCLES = 120            # reference cycles after the pump is enabled, 0.3 ps from settled in the model
START_ERROR_S = 1e-9
TEN_CYCLE_ERROR_S = 200e-12  # start of the ten transistor cycles, large enough that the correction shows


class BenchError(RuntimeError):
    """A simulation failed or gave nothing to measure."""


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run under signoff: {', '.join(missing)} unset")
        return cls(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def say(text):
    print(text, file=sys.stderr, flush=True)


def simulation_errors(log):
    """The lines of an ngspice log that void its run.

    Gmin and source stepping try far-off voltages, where the varactor model overflows cosh and a varactor node
    can leave the matrix singular for a step. Those messages are dropped when a stepping completed after them.
    """
    lines = log.splitlines()
    completed = max((i for i, line in enumerate(lines) if re.search(r"(gmin|[Ss]ource) stepping completed", line)), default=-1)
    return [line for i, line in enumerate(lines) if re.match(r"\s*(Error|error:|.*Timestep too small|.*singular matrix)", line)
            and not (i < completed and re.search(r"out of range for cosh|singular matrix", line))]


def ngspice(corner, name, body):
    """Run a deck in the corner's folder and return its log; any ngspice error fails the bench."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {corner.header}\n.include {corner.netlist}\n.include {ROOT / 'spice' / 'dratank.spice'}\n"
                    f".param vdd={corner.vdd}\n{body}\n.end\n")
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    errors = simulation_errors(log)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {(errors or [f'exit {done.returncode}'])[0].strip()}")
    return log, (after.children_user + after.children_system) - (before.children_user + before.children_system)


# Top level with the loop opened

def _static_sources(codes):
    return "\n".join(f"v{name} {name} 0 {{{value}*vdd}}" for name, value in codes.items())


def _codes(band, tail, setpoint=SETPOINT_DEFAULT, icp=ICP_CODE):
    codes = {"en_bias": 1, "en_vco": 1}
    codes |= bits(band, 5, "band") | bits(tail, 6, "tail") | bits(setpoint, 4, "setpoint") | bits(icp, 2, "icp")
    return codes


TOP = ("xdut ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset band4 band3 band2 band1 band0 "
       "tail5 tail4 tail3 tail2 tail1 tail0 setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high vdd 0 dratank")


# The oscillator with every block that loads its tank; the pump, PFD and TSPC stages load it not at all.
OSCILLATOR = """xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd 0 vco_core
xcoil outp outn ct vdd 0 coil
xdiv2 outp outn en_vco divp divn ibias_cml vdd 0 cml_div2
xdivconv divp divn divclk en_vco vdd 0 cml_to_cmos
xclkconv outp outn clk_out en_vco vdd 0 cml_to_cmos
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd 0 peak_detector"""


def oscillate(corner, band, tail, vtune, tag):
    """Frequency and peak differential amplitude of the loaded oscillator with vtune forced."""
    codes = _codes(band, tail)
    body = f"""vdd vdd 0 {{vdd}}
{_static_sources(codes)}
vforce vtune 0 {vtune}
cphy clk_out 0 100f
{OSCILLATOR}
vtail_sense vdd ct 0
* estimated TSPC clock input and pump bias load
cdivclk divclk 0 10f
rcp_bias ibias_cp 0 20k
.ic v(outp)={{vdd+0.3}} v(outn)={{vdd-0.3}}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 9n 0 5p
linearize
wrdata osc_{tag}.data v(outp)-v(outn) i(vtail_sense)
.endc"""
    ngspice(corner, f"osc_{tag}", body)
    t, v, tail = measure.read_columns(corner.folder / f"osc_{tag}.data")[:3]
    keep = t > 3e-9
    return Swing(measure.frequency(t[keep], v[keep]), 0.5 * (v[keep].max() - v[keep].min()), float(np.mean(tail[keep])))


@dataclasses.dataclass
class Swing:
    freq: float               # Hz
    amplitude: float          # V, peak differential
    tail: float               # A, mean current through the coil centre tap


def find_band(corner, tail, vmid):
    """Binary search of the band whose frequency at vmid lies nearest the target, as the logic does."""
    code, table = 0, {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        table[trial] = oscillate(corner, trial, tail, vmid, f"band{trial}").freq
        if table[trial] >= TARGET_HZ * (1 - 1 / 512):
            code = trial
    if code not in table:
        table[code] = oscillate(corner, code, tail, vmid, f"band{code}").freq
    neighbour = code + 1 if table[code] > TARGET_HZ else code - 1
    if 0 <= neighbour < 32:
        if neighbour not in table:
            table[neighbour] = oscillate(corner, neighbour, tail, vmid, f"band{neighbour}").freq
        if abs(table[neighbour] - TARGET_HZ) < abs(table[code] - TARGET_HZ):
            code = neighbour
    return code, table[code]


def pump_curves(corner):
    """Up and down currents against vout, as rows of (vout, up, down) in V and A."""
    body = f"""vdd vdd 0 {{vdd}}
xbias vdd ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 10k
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
ven en 0 {{vdd}}
vpre preset 0 0
vicp1 icp1 0 {{{(ICP_CODE >> 1) & 1}*vdd}}
vicp0 icp0 0 {{{ICP_CODE & 1}*vdd}}
vout vout 0 0
xcp up upb dn dnb en preset icp1 icp0 vmid ibias_cp vout vt_low vt_high vdd 0 charge_pump
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0.1 {corner.vdd - 0.1:.3f} 0.025
wrdata pump_up.data i(vout)
alter vup 0
alter vupb {corner.vdd}
alter vdn {corner.vdd}
alter vdnb 0
dc vout 0.1 {corner.vdd - 0.1:.3f} 0.025
wrdata pump_dn.data i(vout)
.endc"""
    ngspice(corner, "pump_current", body)
    vout, up = measure.read_columns(corner.folder / "pump_up.data")[:2]
    vout_dn, down = measure.read_columns(corner.folder / "pump_dn.data")[:2]
    if vout.shape != vout_dn.shape or np.any(np.abs(vout - vout_dn) > 1e-6):
        raise BenchError("the up and down sweeps of the pump differ in their points")
    # Current into the holding source is positive for up and negative for down
    return np.column_stack([vout, up, -down])


PUMP_AND_FILTER = """xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xcp 0 vdd 0 vdd en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
xlf vtune vdd 0 loop_filter
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k"""


def filter_values(corner, band, tail, circuit, tag):
    """R, C1 and C2 of the filter with what else loads vtune, by a fit to its impedance.

    The pump is disabled, because with its inputs at rest the PFD's DC state can leave both sources on.
    """
    codes = _codes(band, tail) | {"en_cp": 0, "preset": 0, "rstb": 0}
    body = f"""vdd vdd 0 {{vdd}}
{_static_sources(codes)}
{circuit}
iprobe 0 vtune dc 0 ac 1
vbias vtunedc 0 {{vdd/2}}
rbias vtunedc vtune 1g
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10g
wrdata filter_{tag}.data vr(vtune) vi(vtune)
.endc"""
    ngspice(corner, f"filter_{tag}", body)
    columns = measure.read_columns(corner.folder / f"filter_{tag}.data")
    # Fit up to 1 GHz, about 500 times the crossover, above which the MIM and resistor bodies are distributed
    keep = columns[0] <= 1e9
    freq, real, imag = columns[0][keep], columns[1][keep], columns[2][keep]
    return measure.fit_filter(freq, real + 1j * imag)


def trim_tail(corner, vmid, amplitude_target):
    """Binary search of the tail code whose amplitude first reaches the set point, at band 16, as the trim does."""
    code, table = 0, {}
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        table[trial] = oscillate(corner, 16, trial, vmid, f"tail{trial}")
        if table[trial].amplitude < amplitude_target:
            code = trial
    code = min(code + 1, 63)
    return code, table


def tail_sensitivity(corner, vmid, code, table):
    """df/dI_TAIL at the code and two codes either side, MHz/mA, from the measured tail currents."""
    codes = [c for c in range(code - 2, code + 3) if 0 <= c <= 63]
    for c in codes:
        if c not in table:
            table[c] = oscillate(corner, 16, c, vmid, f"tail{c}")
    freq = np.array([table[c].freq for c in codes])
    current = np.array([table[c].tail for c in codes]) * 1e3
    slope = np.gradient(freq, current) / 1e6
    return dict(zip(codes, slope)), {c: table[c] for c in codes}


# Bias, PFD, pump and filter on transistors, with the absent blocks' bias loads
PUMP_LOOP = """xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xpfd ref fb en_cp up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
xlf vtune vdd 0 loop_filter
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k"""


def tuning_ripple(corner, vtune, tuning_capacitance):
    """vtune against time with the reference and feedback edges aligned, pump and filter on transistors."""
    body = f"""vdd vdd 0 {{vdd}}
{_static_sources(_codes(0, 0))}
vpreset preset 0 0
ven_cp en_cp 0 pwl(0 0 2n 0 {2e-9 + EDGE_S} {{vdd}})
{DRIVER}
vdd_drive vdd_drive 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} 5n {EDGE_S} {EDGE_S} {5e-9 - EDGE_S} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 refdrive
rfbsrc refsrc fbin 50
xfbdrive fbin fb vdd_drive 0 refdrive
{PUMP_LOOP}
* oscillator tuning input, from the filter fits
ctune vtune 0 {tuning_capacitance:.4e}
.ic v(vtune)={vtune} v(xlf.{FILTER_NODE})={vtune}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 65n 0 5p
wrdata ripple.data v(vtune)
.endc"""
    ngspice(corner, "ripple", body)
    return measure.read_columns(corner.folder / "ripple.data")[:2]


@dataclasses.dataclass
class Characterisation:
    vmid: float
    tail: int
    amplitude: float
    k_tail: dict
    band: int
    tuning: list              # (vtune, Hz) at the lock band
    icp_up: float
    icp_dn: float
    r: float
    c1: float
    c2: float
    tail_current: float = 0.0
    tuning_capacitance: float = 0.0
    spur: float = 0.0
    pump: np.ndarray = None   # rows of (vout, up, down), V and A

    def pump_up(self, vout):
        return float(np.interp(vout, self.pump[:, 0], self.pump[:, 1]))

    def pump_down(self, vout):
        return float(np.interp(vout, self.pump[:, 0], self.pump[:, 2]))

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_dn)

    def frequency(self, vtune):
        """Oscillator frequency at vtune, piecewise linear through the measured points and straight beyond them."""
        volts, hertz = np.array(self.tuning).T
        i = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, volts.size - 2))
        return float(hertz[i] + (vtune - volts[i]) * (hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i]))

    @property
    def vtune_lock(self):
        """vtune at which the oscillator runs at N times the reference."""
        volts, hertz = np.array(self.tuning).T
        return measure.zero_crossing(volts, hertz - TARGET_HZ)

    @property
    def kvco(self):
        """Slope of the tuning curve at the lock voltage, Hz/V."""
        volts, hertz = np.array(self.tuning).T
        i = int(np.clip(np.searchsorted(volts, self.vtune_lock) - 1, 0, volts.size - 2))
        return float((hertz[i + 1] - hertz[i]) / (volts[i + 1] - volts[i]))

    def loop(self):
        return model.Loop(icp=self.icp, r=self.r, c1=self.c1, c2=self.c2, kvco=self.kvco, n=DIVIDE, fref=REFERENCE_HZ)


AMPLITUDE_SETPOINT_V = 0.80  # threshold of SETPOINT_DEFAULT at tt, peak differential


def characterise(corner):
    vmid = corner.vdd / 2
    say(f"characterise: tail trim at {corner.name}")
    tail, table = trim_tail(corner, vmid, AMPLITUDE_SETPOINT_V)
    k_tail, near = tail_sensitivity(corner, vmid, tail, table)
    say(f"characterise: band search with tail code {tail}")
    band, _ = find_band(corner, tail, vmid)
    tuning = []
    for vtune in (vmid - 0.3, vmid, vmid + 0.3):
        tuning.append((vtune, oscillate(corner, band, tail, vtune, f"lock{band}_{vtune:.3f}").freq))
    if not tuning[0][1] < tuning[1][1] < tuning[2][1]:
        raise BenchError(f"the frequency of band {band} does not rise with vtune: {tuning}")
    if not tuning[0][1] <= TARGET_HZ <= tuning[2][1]:
        raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e9:.3f} GHz within vmid +-0.3 V: {tuning}")
    say("characterise: pump and filter")
    pump = pump_curves(corner)
    icp_up, icp_dn = (float(np.interp(vmid, pump[:, 0], pump[:, k])) for k in (1, 2))
    if min(icp_up, icp_dn) <= 0:
        raise BenchError(f"the pump currents at vmid are {icp_up:.3g} A up and {icp_dn:.3g} A down")
    r, c1, c2 = filter_values(corner, band, tail, f"vref ref 0 0\ncphy clk_out 0 100f\n{TOP}", "loop")
    c2_alone = filter_values(corner, band, tail, PUMP_AND_FILTER, "pump")[2]
    found = Characterisation(vmid, tail, near[tail].amplitude, k_tail, band, tuning, icp_up, icp_dn, r, c1, c2, near[tail].tail,
                             c2 - c2_alone, pump=pump)
    say("characterise: tuning ripple")
    t, ripple = tuning_ripple(corner, found.vtune_lock, found.tuning_capacitance)
    found.spur = measure.spur_dbc(t, ripple, REFERENCE_HZ, found.kvco)
    return found


def model_figures(found):
    loop = found.loop()
    return {
        "tail_code": found.tail,
        "tail_margin_pct": 100 * (63 - found.tail) / 63,
        "amplitude_v": found.amplitude,
        "tail_ma": found.tail_current * 1e3,
        "k_tail_mhz_per_ma": found.k_tail[found.tail],
        "k_tail_min_near_mhz_per_ma": min(abs(value) for value in found.k_tail.values()),
        "lock_band": found.band,
        "vtune_lock_v": found.vtune_lock,
        "kvco_mhz_per_v": found.kvco / 1e6,
        "icp_ua": found.icp * 1e6,
        "icp_mismatch_pct": 100 * (found.icp_up - found.icp_dn) / found.icp,
        "filter_r_kohm": found.r / 1e3,
        "filter_c1_pf": found.c1 * 1e12,
        "filter_c2_pf": found.c2 * 1e12,
        "tuning_input_pf": found.tuning_capacitance * 1e12,
        "crossover_mhz": model.crossover(loop) / 1e6,
        "bandwidth_mhz": model.bandwidth(loop) / 1e6,
        "phase_margin_deg": model.phase_margin(loop),
        "spur_dbc": found.spur,
    }


DRIVER = """.subckt refdrive in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends refdrive"""

RELEASE_S = 20e-9            # divider reset released and pump enabled, after the oscillator has settled
EDGE_S = 50e-12

# Pump, filter and bias on transistors around a behavioural oscillator and divider, for the settling run
BEHAVIOURAL = PUMP_LOOP + """
* behavioural oscillator and dividers, fitted to the oscillator runs of this corner
aosc vtune fb_digital oscillator_divided
.model oscillator_divided d_osc(cntl_array=[{volts}] freq_array=[{hertz}] duty_cycle=0.5 init_phase=90 rise_delay=1e-12 fall_delay=1e-12)
afb [fb_digital] [fb] feedback_bridge
.model feedback_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
ctune vtune 0 {ctune}"""


def _loop_body(corner, found, first_reference, stop, save, data, behavioural=False, pump=True):
    codes = _codes(found.band, found.tail) | {"preset": 0}
    release = f"pwl(0 0 {RELEASE_S} 0 {RELEASE_S + EDGE_S} {{vdd}})"
    if behavioural:
        volts, hertz = np.array(found.tuning).T
        ends = [0.0, corner.vdd]
        curve = [(v, found.frequency(v) / DIVIDE) for v in sorted({*ends, *volts})]
        circuit = BEHAVIOURAL.format(volts=" ".join(f"{v:.6g}" for v, _ in curve), hertz=" ".join(f"{f:.9e}" for _, f in curve),
                                     vdd=corner.vdd, edge=EDGE_S, ctune=f"{found.tuning_capacitance:.4e}")
        start = f".ic v(vtune)={found.vtune_lock} v(xlf.{FILTER_NODE})={found.vtune_lock}"
        # Keep feedback edges off the release breakpoint, where the pump's body nodes stall the step
        release_rstb = "{vdd}"
    else:
        circuit = "cphy clk_out 0 100f\n" + TOP
        start = (f".ic v(outp)={{vdd+0.3}} v(outn)={{vdd-0.3}} v(vtune)={found.vtune_lock} "
                 f"v(xdut.xlf.{FILTER_NODE})={found.vtune_lock}")
        release_rstb = release
    return f"""vdd vdd 0 {{vdd}}
{_static_sources(codes)}
vrstb rstb 0 {release_rstb}
ven_cp en_cp 0 {release if pump else 0}
{DRIVER}
vrefsrc refsrc 0 pulse(0 {{vdd}} {first_reference - 10e-9 - 60e-12:.6e} {EDGE_S} {EDGE_S} {5e-9 - EDGE_S} 10n)
rrefsrc refsrc refin 50
vdd_drive vdd_drive 0 {{vdd}}
xrefdrive refin ref vdd_drive 0 refdrive
{circuit}
{start}
.options method=trap
.save {save}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP_S} {stop:.6e} 0 {STEP_S}
wrdata {data} {save}
.endc"""


FILTER_NODE = "zero"
STEP_S = 6e-12               # about 50 points a cycle at 3.2 GHz


def first_feedback_edge(corner, found, behavioural):
    """Time of the first feedback edge after the divider is released, from a short run with the pump off."""
    name = "settling_start" if behavioural else "loop_start"
    body = _loop_body(corner, found, RELEASE_S + 200e-9, RELEASE_S + 12e-9, "v(fb)", f"{name}.data", behavioural, pump=False)
    ngspice(corner, name, body)
    t, fb = measure.read_columns(corner.folder / f"{name}.data")[:2]
    edges = measure.crossings(t, fb, corner.vdd / 2, "rise")
    edges = edges[edges > RELEASE_S + EDGE_S]
    if edges.size == 0:
        raise BenchError("the divider gave no edge within 12 ns of its release")
    return float(edges[0])


def closed_loop(corner, found, name, start_error, cycles, behavioural):
    """Phase error at each reference edge of a closed-loop run, with the run's CPU time and waveforms."""
    feedback = first_feedback_edge(corner, found, behavioural)
    first_reference = feedback - start_error
    stop = first_reference + cycles * 10e-9 + 2e-9
    say(f"{name}: first feedback edge {feedback * 1e9:.3f} ns, running to {stop * 1e6:.3f} us")
    _, cpu = ngspice(corner, name, _loop_body(corner, found, first_reference, stop, "v(ref) v(fb) v(vtune) i(vdd)", f"{name}.data", behavioural))
    t, ref, fb, vtune, supply = measure.read_columns(corner.folder / f"{name}.data")
    half = corner.vdd / 2
    reference = measure.crossings(t, ref, half, "rise")
    reference = reference[reference > RELEASE_S + EDGE_S]
    feedback_edges = measure.crossings(t, fb, half, "rise")
    feedback_edges = feedback_edges[feedback_edges > RELEASE_S + EDGE_S]
    times, errors = measure.edge_errors(reference, feedback_edges, 1 / REFERENCE_HZ)
    if times.size < cycles - 1 or abs(errors[0] - start_error) > 0.2 * abs(start_error):
        raise BenchError(f"{name}: {times.size} edge pairs, the first {errors[0] * 1e12:.1f} ps")
    return times, errors, (t, vtune, supply, reference, feedback_edges), cpu


def settling_figures(corner, found, times, errors, name):
    simulated = model.settle(found.loop(), errors[0], times.size - 1, tuning=found.frequency, vtune0=found.vtune_lock,
                             pump=(found.pump_up, found.pump_down))
    np.savetxt(corner.folder / "lock_transient.csv", np.column_stack([times, errors, simulated]), delimiter=",",
               header=f"t_s,error_{name}_s,error_model_s", comments="")
    return {
        "start_error_ps": errors[0] * 1e12,
        "lock_error_ps": abs(measure.worst(errors[-10:])) * 1e12,
        "model_error_pct": 100 * float(np.max(np.abs(errors - simulated))) / abs(errors[0]),
    }


def transistor_loop(corner, found):
    """The whole loop on transistors from a 1 ns phase step until it has settled."""
    times, errors, (t, vtune, supply, _, _), cpu = closed_loop(corner, found, "loop", START_ERROR_S, LOOP_CYCLES, False)
    last = t > t[-1] - 100e-9
    return settling_figures(corner, found, times, errors, "transistor") | {
        "power_mw": -float(np.mean(supply[last])) * corner.vdd * 1e3,
        "vtune_final_v": float(np.mean(vtune[last])),
        "loop_cpu_s": cpu,
    }


def two_runs(corner, found):
    """The settling run with a behavioural oscillator and divider, and ten cycles on transistors started near lock."""
    times, errors, _, settle_cpu = closed_loop(corner, found, "settling", START_ERROR_S, LOOP_CYCLES, True)
    figures = settling_figures(corner, found, times, errors, "settling")
    times, errors, (t, vtune, supply, reference, feedback), cpu = closed_loop(corner, found, "ten_cycles", TEN_CYCLE_ERROR_S, 10, False)
    window = (feedback > reference[0]) & (feedback <= reference[0] + 10 / REFERENCE_HZ)
    last = t > t[-1] - 50e-9
    return figures | {
        "ten_cycle_feedback_edges": int(np.count_nonzero(window)),
        "ten_cycle_correction_pct": 100 * (errors[0] - errors[-1]) / errors[0],
        "power_mw": -float(np.mean(supply[last])) * corner.vdd * 1e3,
        "settling_cpu_s": settle_cpu,
        "loop_cpu_s": cpu,
    }


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop", "loop-two-run"):
        print("usage: python3 -m dratank.bench model|loop|loop-two-run", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        corner = Corner.from_environment()
        found = characterise(corner)
        figures = model_figures(found)
        if argv[0] == "loop":
            figures |= transistor_loop(corner, found)
        elif argv[0] == "loop-two-run":
            figures |= two_runs(corner, found)
    except (BenchError, MeasureError) as error:
        print(f"Error: {error}")
        return 1
    children = os.times()
    figures["bench_cpu_s"] = time.process_time() - started + children.children_user + children.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
