#!/usr/bin/env python3
# ============================================================================
# lane.py   read lane: PRBS-7 from the DRAM pin to the demux
# ============================================================================
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from duffel import lane_model, measure, ngspice, rtl_params, stimulus, trim, votes  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the run
# ----------------------------------------------------------------------------
UI           = 500e-12
PERIOD       = 1e-9
DATA_START   = 2e-9      # first PRBS bit leaves the DRAM pin
GATE_ARM     = 10e-9     # GATE_EN rises
STROBE_START = 30e-9     # DQS driven low: one-clock preamble
COMPARE_FROM = 40e-9     # preamble and settling over
STEP_AT      = 108e-9    # compared window over, both codes step off centre
MIN_BITS     = 127
PRBS_SEED    = 0x7F
CLOCK_SEED   = 1
RCLK_PERIOD  = 4e-9

# Off-centre code for the votes: one step of the code stepper, inside a
# quadrant, so that pi6 takes it on the path that the codestep bench clears
# of runt pulses. Four codes (62.5 ps) move the edge slicers well past the
# spread of the crossings, so the votes are mostly one-sided and a
# disagreement points at a shifted crossing or edge clock, not at noise. A
# beat is counted only from the RCLK edge at which rx_capture would tag it
# with the new epoch, which covers pi6's update latency at every point.
STEP_CODES     = rtl_params.step_limit_codes()
VOTE_FROM      = STEP_AT + rtl_params.settle_budget_ns(RCLK_PERIOD * 1e9) * 1e-9
VOTE_MIN_BITS  = 64
STOP           = VOTE_FROM + VOTE_MIN_BITS * UI + RCLK_PERIOD
CODE_EDGE      = 60e-12
MODEL_WORDS    = 40


# Serial order of the demux outputs within one RCLK period, oldest first.
# Data: the 0 degree stream takes the even bits, 180 degrees the odd ones.
DATA_ORDER = ["rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7"]
EDGE_ORDER = ["re0", "re1", "re2", "re3", "re4", "re5", "re6", "re7"]


# Every deck runs on KLU with a 10 ps print step: the default sparse solver
# and the 2 ps step cap that a 2 ps print step sets made the lane five times
# slower for the same waveforms. The 10 ps cap is kept on purpose, since caps
# of 15 and 20 ps moved the data clock's edges by 1.4 and 2.7 ps against a
# 5 ps run. The lane runs at reltol 2e-3, which moved no data clock edge by
# more than 0.3 ps. Gmin stepping stays on although it once spent 4400
# Newton iterations before source stepping found the operating point: with
# the faster pi6 update path, the mended div4 and the high-Vt ODT switches,
# source stepping alone failed at typical, where gmin stepping converged.
# Gear integration, because the trapezoidal rule stopped at fast with a
# time step too small on the die supply 27.6 ns into the run.
LANE_OPTIONS = "klu reltol=2e-3 method=gear"


def includes(corner, extra=()):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)


def code_sources(prefix, node_prefix, code, vdd, step=None):
    """Code lines from the bench, 1 kohm source resistance.

    STEP, when given, is (time, new_code): every line that changes then
    moves with a 60 ps edge and the others stay static.
    """
    lines = []
    for bit in range(5, -1, -1):
        level = vdd if (code >> bit) & 1 else 0.0
        after = level if step is None else (vdd if (step[1] >> bit) & 1 else 0.0)
        if after == level:
            lines.append(f"V{prefix}{bit} {node_prefix}{bit}_src 0 {level}")
        else:
            at = step[0]
            lines.append(pwl_source(f"B{prefix}{bit}", f"{node_prefix}{bit}_src", 0,
                                    [(0.0, level), (at, level), (at + CODE_EDGE, after)]))
        lines.append(f"R{prefix}{bit} {node_prefix}{bit}_src {node_prefix}{bit} 1k")
    return "\n".join(lines)


def off_centre_code(code, step=None):
    """CODE moved by one code-stepper step, the way that stays in its quadrant.

    The edge code is 16 codes on, so it sits at the same place in its own
    quadrant and stays in it too. Later (a higher code) is taken when both
    stay.
    """
    step = STEP_CODES if step is None else step
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is outside 0 to 63")
    if not 0 < step < 16:
        raise ValueError(f"step {step} does not fit in a quadrant")
    place = code % 16
    if place + step <= 15:
        return code + step
    if place - step >= 0:
        return code - step
    raise ValueError(f"code {code}: a step of {step} leaves its quadrant both ways")


# The bench's edges are B sources with pwl(time): a PWL voltage source sets a
# breakpoint at every corner, and ngspice restarts from a step of a tenth of
# the gap to the next one. The jittered clocks alone put a corner every 60 ps,
# each followed by about ten steps of 0.01 to 2 ps.
def pwl_source(name, positive, negative, points):
    """'B... V = pwl(time, ...)' line through POINTS, held at the last value."""
    times = [time for time, _ in points]
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: PWL needs two or more points at rising times")
    # pwl() carries its last slope on past the last point, so a flat end is added
    points = list(points) + [(times[-1] + 1e-6, points[-1][1])]
    pairs = [f"{time * 1e12:.4f}p, {value:.6g}" for time, value in points]
    rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"{name} {positive} {negative} V = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def clock_sources(corner, cycles):
    """The four 1 GHz phases, 80 ps edges, 1 ps rms seeded jitter, through 50 ohm."""
    rng = np.random.default_rng(CLOCK_SEED)
    lines = []
    for index, name in enumerate(("cki", "ckq", "ckib", "ckqb")):
        points = stimulus.clock_points(PERIOD, 80e-12, 0.0, corner.vdd, cycles,
                                       phase=index * PERIOD / 4, jitter=1e-12, rng=rng)
        lines.append(pwl_source(f"Bclock{index * 90:03d}", f"{name}_src", 0, points))
    lines += [f"Rclock_{name} {name}_src {name} 50" for name in ("cki", "ckq", "ckib", "ckqb")]
    return "\n".join(lines)


def sent_bits():
    count = int(np.ceil((STOP - DATA_START) / UI)) + 2
    return stimulus.prbs7(count, PRBS_SEED)


# ----------------------------------------------------------------------------
# Main run: the whole read lane
# ----------------------------------------------------------------------------
def lane_deck(corner, code, odt, neighbours_active=1, vote_code=None):
    bits = sent_bits()
    vote_code = off_centre_code(code) if vote_code is None else vote_code
    cycles = int(np.ceil(STOP / PERIOD)) + 1
    strobe_cycles = int((STOP - STROBE_START) / PERIOD)
    strobe_bits = [0, 0] + [1, 0] * strobe_cycles
    neighbour_count = int(np.ceil(STOP / UI)) + 2
    edge_code = (code + 16) % 64
    ramp = 200e-12
    return f"""duffel-phase read lane, corner {corner.name}
{includes(corner, ["bench/channel.spice", "bench/package.spice", "bench/dram.spice",
                   "bench/neighbours.spice", "spice/read_slice.spice"])}
{stimulus.neighbour_odt_subckt(stimulus.neighbour_patterns(neighbour_count), UI, DATA_START)}

* ----------------------------------------------------------------------------
* Supplies through the package
* ----------------------------------------------------------------------------
Vvdd_board  vdd_board  0 {corner.vdd}
Vvddq_board vddq_board 0 {corner.vddq}
xpkg_vdd    vdd_board  vdd_die  package_rail
xpkg_vddq   vddq_board vddq_die package_rail
xpkg_vss    0          vss_die  package_rail
xdecap_vdd  vdd_die    vss_die  die_decap
xdecap_vddq vddq_die   vss_die  die_decap
xneighbours_vdd  vdd_die vdd_slice vss_die neighbours_vdd active={neighbours_active}
xneighbours_vddq vddq_die 0 neighbours_vddq active={neighbours_active}
Vsense_vddq  vddq_die vddq_slice  0
Vsense_vdds  vdd_die  vdd_strobe  0
Vsense_vddqs vddq_die vddq_strobe 0

* ----------------------------------------------------------------------------
* Clocks, codes and enables
* ----------------------------------------------------------------------------
{clock_sources(corner, cycles)}
{code_sources("cd", "cd", code, corner.vdd, (STEP_AT, vote_code))}
{code_sources("ce", "ce", edge_code, corner.vdd, (STEP_AT, (vote_code + 16) % 64))}
{trim.code_sources('odt', odt, trim.ODT_LEGS, corner.vdd)}
{pwl_source("Bgate_en", "gate_en_src", 0, [(0.0, 0.0), (GATE_ARM, 0.0), (GATE_ARM + 100e-12, corner.vdd)])}
Rgate_en gate_en_src gate_en 1k

* ----------------------------------------------------------------------------
* DRAM pin and channels
* ----------------------------------------------------------------------------
Ven_dq  en_dq  0 1
{pwl_source("Ben_dqs", "en_dqs", 0, [(0.0, 0.0), (STROBE_START - ramp, 0.0), (STROBE_START, 1.0)])}
{pwl_source("Bdq", "dq_src", 0, stimulus.nrz_points(bits, UI, 80e-12, 0.0, corner.vddq, DATA_START))}
{pwl_source("Bdqs", "dqs_src", 0, stimulus.nrz_points(strobe_bits, UI, 80e-12, 0.0, corner.vddq, STROBE_START, idle=0.0))}
{pwl_source("Bdqsb", "dqsb_src", 0, stimulus.nrz_points([1 - bit for bit in strobe_bits], UI, 80e-12, 0.0, corner.vddq, STROBE_START, idle=corner.vddq))}
xdram_dq   dq_pin   dq_src   en_dq  dram_driver
xdram_dqs  dqs_pin  dqs_src  en_dqs dram_driver
xdram_dqsb dqsb_pin dqsb_src en_dqs dram_driver
xline_dq   dq_pin   dq_pad   channel
xline_dqs  dqs_pin  dqs_pad  channel
xline_dqsb dqsb_pin dqsb_pad channel

* ----------------------------------------------------------------------------
* Slice and the logic's input loads
* ----------------------------------------------------------------------------
xslice dq_pad dqs_pad dqsb_pad cki ckq ckib ckqb
+ cd5 cd4 cd3 cd2 cd1 cd0 ce5 ce4 ce3 ce2 ce1 ce0 odt4 odt3 odt2 odt1 odt0 gate_en
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 re0 re1 re2 re3 re4 re5 re6 re7
+ rclk gate_open vdd_slice vddq_slice vdd_strobe vddq_strobe vss_die read_slice
{logic_loads()}

{held_latches(corner)}
.option {LANE_OPTIONS}
.tran 10p {STOP * 1e9:.3f}n
.control
run
wrdata lane.txt {" ".join(f"v({name})" for name in DATA_ORDER + EDGE_ORDER)} v(rclk) v(xslice.ckd) v(xslice.ckdb) v(xslice.cke) v(xslice.ckeb) v(dq_pad) v(xslice.dq_in) v(xslice.vref) v(gate_open) v(xslice.dqs_rx_out) v(dqs_pad) v.xneighbours_vdd.vsense#branch vsense_vddq#branch vsense_vdds#branch vsense_vddqs#branch v(vdd_die,vss_die) v(vddq_die,vss_die)
.endc
.end
"""


# The operating point is found with the clock receivers' pairs and the
# interpolators' clocks held. With neither held, source stepping failed at
# every corner, and the transient operating point that followed had not
# settled at fast after 60 minutes. The clocks of the 40 ns lead-in set them
# before the compared window.
def held_latches(corner):
    """.ic line for the clock receivers' pairs and the interpolators' clocks."""
    copies = ("data", "edge")
    return ngspice.held_clocks(corner.vdd,
                               buffers=[f"xslice.xbuf_{copy}" for copy in copies],
                               interpolators=[f"xslice.xpi_{copy}" for copy in copies])


def logic_loads():
    """One minimum inverter of the word logic on each output."""
    nodes = DATA_ORDER + EDGE_ORDER + ["rclk", "gate_open"]
    lines = []
    for node in nodes:
        lines.append(f"Xload_p_{node} load_{node} {node} vdd_slice vdd_slice sky130_fd_pr__pfet_01v8 "
                     "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
        lines.append(f"Xload_n_{node} load_{node} {node} vss_die vss_die sky130_fd_pr__nfet_01v8 "
                     "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
    return "\n".join(lines)


LANE_COLUMNS = (DATA_ORDER + EDGE_ORDER
                + ["rclk", "ckd", "ckdb", "cke", "ckeb", "dq_pad", "dq_in", "vref", "gate_open",
                   "dqs", "dqs_pad", "i_vdd", "i_vddq", "i_vdd_strobe", "i_vddq_strobe", "vdd_die", "vddq_die"])


def without_repeated_times(time, signals):
    """Drop each point that repeats the time printed before it.

    At a source breakpoint ngspice can cut its step below the 11 digits that
    wrdata prints, so two accepted points read the same time; the first is
    kept. A time that goes back is a broken file and fails.
    """
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time: goes back")
    keep = np.concatenate(([True], step > 0))
    return time[keep], {name: values[keep] for name, values in signals.items()}


def run_lane(corner, code, odt, name="lane", neighbours_active=1, vote_code=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    # the deck takes 11 to 16 CPU minutes with the extracted pi6 in both copies
    ngspice.run(lane_deck(corner, code, odt, neighbours_active, vote_code), name, corner.folder,
                timeout=3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, signals = ngspice.read_wrdata(corner.folder / f"{name}.txt", LANE_COLUMNS)
    time, signals = without_repeated_times(time, signals)
    return time, signals, cpu


# Slicers by their clocks, each sampling on its clock's rising edge
DATA_SLICERS = {"000": "ckd", "180": "ckdb"}
EDGE_SLICERS = {"090": "cke", "270": "ckeb"}
CLOCK_ORDER  = [("000", "ckd"), ("090", "cke"), ("180", "ckdb"), ("270", "ckeb")]


def rising_instants(time, clock, level, t_start, t_stop):
    instants = measure.crossings(time, clock, level, "rising")
    instants = instants[(instants >= t_start) & (instants <= t_stop)]
    if instants.size == 0:
        raise ValueError(f"clock: no rising crossing of {level:g} V from {t_start:g} to {t_stop:g} s")
    return instants


def eye_figures(corner, time, signals, t_start=COMPARE_FROM, t_stop=STEP_AT - UI):
    """Eye, each slicer's margin on its own clock, edge offsets and clock spacing.

    All are taken on the difference that the slicers resolve, over T_START
    to T_STOP. The margin that the model is held against is the smaller of
    the two data slicers'.
    """
    missing = [name for name in ["dq_in", "vref"] + [clock for _, clock in CLOCK_ORDER]
               if name not in signals]
    if missing:
        raise ValueError("eye figures: no " + ", ".join(missing))
    difference = signals["dq_in"] - signals["vref"]
    level = corner.vdd / 2
    figures = {}
    eye = measure.eye(time, difference, UI, 0.0, t_start, t_stop)
    figures["eye_height_mv"] = eye.height * 1e3
    figures["eye_width_ui"] = eye.width

    # data slicers
    margins = {}
    for slicer, clock in DATA_SLICERS.items():
        margins[slicer] = measure.sampling_margin(time, difference, signals[clock], level, UI,
                                                  t_start, t_stop, direction="rising")
        figures[f"sampling_margin_{slicer}_ps"] = margins[slicer].smallest * 1e12
        figures[f"sampling_margin_{slicer}_left_ps"] = margins[slicer].left * 1e12
        figures[f"sampling_margin_{slicer}_right_ps"] = margins[slicer].right * 1e12
    figures["sampling_margin_left_ps"] = min(m.left for m in margins.values()) * 1e12
    figures["sampling_margin_right_ps"] = min(m.right for m in margins.values()) * 1e12
    figures["sampling_margin_ps"] = min(m.smallest for m in margins.values()) * 1e12

    # edge slicers against the crossings
    for slicer, clock in EDGE_SLICERS.items():
        instants = rising_instants(time, signals[clock], level, t_start, t_stop)
        figures[f"edge_offset_{slicer}_ps"] = measure.edge_offset(
            time, difference, instants, UI, t_start, t_stop) * 1e12

    # quarter-period spacing of the four clocks
    spacing = measure.clock_spacing(time, [(phase, signals[clock]) for phase, clock in CLOCK_ORDER],
                                    level, PERIOD, t_start, t_stop)
    for pair, error in spacing.items():
        first, second = pair.split("-")
        figures[f"clock_spacing_{first}_{second}_ps"] = error * 1e12
    figures["clock_spacing_error_ps"] = measure.worst_signed(spacing) * 1e12
    return figures


def lane_figures(corner, time, signals):
    figures = {}
    window = (time >= COMPARE_FROM) & (time <= STEP_AT)

    # bits
    received = measure.recover_bits(time[window], {n: signals[n][window] for n in DATA_ORDER},
                                    signals["rclk"][window], corner.vdd / 2, DATA_ORDER,
                                    vdd=corner.vdd)
    comparison = measure.compare_bits(received, sent_bits(), MIN_BITS)
    figures["bit_errors"] = comparison.errors
    figures["bits_compared"] = comparison.compared

    # eye and sampling margin
    figures.update(eye_figures(corner, time, signals))

    # recovered clock
    jitter = measure.jitter_pp(time[window], signals["ckd"][window], corner.vdd / 2, PERIOD)
    figures["rclk_jitter_pp_ps"] = jitter.pp * 1e12

    # energy: the slice's own read blocks, and one eighth of the strobe path
    # The sense sources sit in series from the die rail into the slice, so
    # their branch current is already positive out of the supply.
    bits = round((STEP_AT - COMPARE_FROM) / UI)
    slice_energy = measure.energy_per_bit(
        time, {"vdd": signals["i_vdd"], "vddq": signals["i_vddq"]},
        {"vdd": signals["vdd_die"], "vddq": signals["vddq_die"]},
        bits, COMPARE_FROM, STEP_AT)
    strobe_energy = measure.energy_per_bit(
        time, {"vdd": signals["i_vdd_strobe"], "vddq": signals["i_vddq_strobe"]},
        {"vdd": signals["vdd_die"], "vddq": signals["vddq_die"]},
        bits, COMPARE_FROM, STEP_AT)
    figures["energy_pj_per_bit"] = (slice_energy.per_bit + strobe_energy.per_bit / 8) * 1e12
    figures["vdd_power_mw"] = slice_energy.power["vdd"] * 1e3
    figures["vddq_power_mw"] = slice_energy.power["vddq"] * 1e3
    figures["strobe_power_mw"] = sum(strobe_energy.power.values()) * 1e3
    return figures


# ----------------------------------------------------------------------------
# Votes at the off-centre code
# ----------------------------------------------------------------------------
def vote_reference():
    """Two periods of the PRBS-7 that the DRAM sends, to key votes by phase."""
    return stimulus.prbs7(2 * 127, PRBS_SEED)


def lane_votes(corner, time, signals):
    """Votes of the beats that rx_capture would tag with the off-centre code.

    Returns (votes by PRBS phase, data comparison, edge offsets in the window).
    """
    window = (time >= VOTE_FROM) & (time <= STOP)
    streams = {}
    for name, order in (("data", DATA_ORDER), ("edge", EDGE_ORDER)):
        outputs = {n: signals[n][window] for n in order if n in signals}
        streams[name] = measure.recover_bits(time[window], outputs,
                                             signals["rclk"][window], corner.vdd / 2, order,
                                             vdd=corner.vdd)
    if streams["data"].size < VOTE_MIN_BITS:
        raise ValueError(f"votes: {streams['data'].size} bits after the step, "
                         f"fewer than {VOTE_MIN_BITS}")
    found, comparison = votes.by_phase(streams["data"], streams["edge"], vote_reference(),
                                       VOTE_MIN_BITS)
    offsets = {}
    difference = signals["dq_in"] - signals["vref"]
    for slicer, clock in EDGE_SLICERS.items():
        instants = rising_instants(time, signals[clock], corner.vdd / 2, VOTE_FROM, STOP - UI)
        offsets[f"vote_edge_offset_{slicer}_ps"] = measure.edge_offset(
            time, difference, instants, UI, VOTE_FROM, STOP - UI) * 1e12
    return found, comparison, offsets


def model_votes(params, folder, code):
    """Votes of the model with both codes held at CODE, by PRBS phase."""
    data, edge = lane_model.model_run.run_fixed_code(params, folder, code, MODEL_WORDS)
    found, comparison = votes.by_phase(data, edge, vote_reference(), 127)
    if comparison.errors:
        raise ValueError(f"model at code {code}: {comparison.errors} bit errors in "
                         f"{comparison.compared}, its votes are not those of the sent bits")
    return found


def vote_figures(lane, model, comparison, offsets):
    agreement = votes.agreement(lane, model)
    figures = {"vote_transitions": agreement.transitions,
               "vote_disagreements": agreement.disagreements,
               "lane_votes_early": agreement.lane_early,
               "lane_votes_late": agreement.lane_late,
               "model_votes_early": agreement.model_early,
               "model_votes_late": agreement.model_late,
               "vote_bits": comparison.compared,
               "vote_bit_errors": comparison.errors}
    figures.update(offsets)
    return figures


def main():
    parser = argparse.ArgumentParser(description="read lane at one corner")
    parser.add_argument("--quiet", action="store_true",
                        help="neighbouring slices draw no current (jitter reference)")
    arguments = parser.parse_args()
    corner = ngspice.corner_from_environment()

    # block runs and one training of the model
    training = lane_model.train(corner)
    code = training.code
    lock = "not within 2 codes of the model's eye centre" if training.lock_wclk is None \
        else f"{training.lock_wclk} word clocks"
    print(f"lane: the logic trained on the model from code {lane_model.START_CODE} and found "
          f"data code {code} (edge code {(code + 16) % 64}), lock {lock}; ODT code "
          f"{training.odt_code} from the DC search")

    # transistor deck at that code
    neighbours = 0 if arguments.quiet else 1
    print(f"lane: neighbouring slices {'quiet' if arguments.quiet else 'switching'}")
    # model's votes at the off-centre code, before the deck so that a failed run costs little
    vote_code = off_centre_code(code)
    model_found = model_votes(training.params, corner.folder / "model", vote_code)
    print(f"lane: after {STEP_AT * 1e9:g} ns both codes step to {vote_code} and "
          f"{(vote_code + 16) % 64}; votes from {VOTE_FROM * 1e9:g} ns")
    time, signals, cpu = run_lane(corner, code, training.odt_code, neighbours_active=neighbours,
                                  vote_code=vote_code)
    figures = lane_figures(corner, time, signals)
    figures["code"] = code

    # votes at the off-centre code, lane and model
    found, comparison, offsets = lane_votes(corner, time, signals)
    figures["vote_code"] = vote_code
    figures.update(vote_figures(found, model_found, comparison, offsets))
    if training.lock_wclk is not None:
        figures["model_lock_wclk"] = training.lock_wclk
    figures["cpu_seconds_per_bit"] = cpu / (STOP / UI)

    # model against transistors
    model = lane_model.model_eye(training.params, training.prefix, UI)
    transistors = lane_model.EyeFigures(figures["eye_height_mv"], figures["eye_width_ui"],
                                        figures["sampling_margin_ps"])
    figures["model_eye_height_mv"] = model.height_mv
    figures["model_eye_width_ui"] = model.width_ui
    figures["model_sampling_margin_ps"] = model.margin_ps
    figures.update(lane_model.comparison(model, transistors))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, lane_model.model_run.ModelRunError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
