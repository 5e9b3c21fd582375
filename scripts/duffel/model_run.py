# ============================================================================
# model_run.py   Icarus runs of the slice model with the logic
# ============================================================================
"""compile_model(folder) builds tb/lock_tb.sv with model/ and rtl/.
run_starts() trains from many start phases and returns one StartResult a
start. run_training() trains once and returns the code that the logic
found, its lock time and the model's eye waveform for the lane.
run_fixed_code() builds tb/votes_tb.sv and returns the model's received
bits with the codes held.
"""
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import lock_measure

ROOT = Path(__file__).resolve().parents[2]

MODEL_FILES = ["params.sv", "channel.sv", "pi_clock.sv", "sa_slicer.sv", "demux4.sv",
               "div4.sv", "dqs_gate.sv", "dram_strobe.sv", "ser4.sv", "slice_model.sv"]
RUN_WORDS   = 72
DUMP_START  = 0
TIMEOUT_S   = 1800

STATES = {0: "IDLE", 1: "ARM", 2: "SEARCH", 3: "CHECK", 4: "TRACK", 5: "HOLD", 6: "FAIL"}
CAUSES = {0: "none", 1: "gate time-out", 2: "no transitions", 3: "lock time-out"}


class ModelRunError(RuntimeError):
    pass


@dataclass
class StartResult:
    index: int
    phase_ps: float
    start_code: int
    ideal_code: int
    lock_wclk: object
    status: str
    run_words: int
    codes: list = field(default_factory=list)
    model_ideal_code: int = -1
    lock_register: int = 0


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def sources(bench="lock_tb"):
    files = [ROOT / "model" / name for name in MODEL_FILES]
    files += sorted((ROOT / "rtl").glob("*.sv"))
    files.append(ROOT / "tb" / f"{bench}.sv")
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) == len(MODEL_FILES) + 1:
        raise ModelRunError("missing sources: " + (", ".join(missing) or "rtl/*.sv"))
    return files


def compile_bench(folder, bench):
    """Compile BENCH with the model and the logic into FOLDER/BENCH.vvp."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(output)]
    command += [str(path) for path in sources(bench)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{bench}_compile.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors or not output.is_file():
        raise ModelRunError(f"{bench} did not compile: " + (errors[0] if errors else f"exit {result.returncode}"))
    return output


def compile_model(folder):
    """Compile once per run folder: an existing build older than no source is kept."""
    output = Path(folder) / "lock_tb.vvp"
    if output.is_file():
        built = output.stat().st_mtime
        if all(path.stat().st_mtime <= built for path in sources()):
            return output
    return compile_bench(folder, "lock_tb")


def run_vvp(program, folder, plusargs, timeout=TIMEOUT_S):
    folder = Path(folder).resolve()
    command = ["vvp", "-n", str(program)] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ModelRunError(f"{Path(program).name} timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{Path(program).stem}.log").write_text(log)
    fatal = [line for line in log.splitlines() if "FATAL" in line or "ERROR" in line]
    if result.returncode != 0 or fatal:
        raise ModelRunError(f"{Path(program).name} failed: " + (fatal[0] if fatal else f"exit {result.returncode}"))
    return log


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------
def _output_lines(path):
    """(number, words) of each line of a bench's output file before its end line.

    Blank and comment lines are skipped. A missing file, text after the end
    line or no end line at all (a run that stopped early) raises.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"{path} was not written")
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise ModelRunError(f"{path} line {number}: text after the end line")
        if words == ["end"]:
            ended = True
            continue
        yield number, words
    if not ended:
        raise ModelRunError(f"{path}: no end line, the run stopped early")


def parse_starts(path):
    """(header, starts) of a lock_tb output file; raises on anything garbled."""
    header, starts = {}, []
    for number, words in _output_lines(path):
        if words[0] != "start":
            if len(words) != 2:
                raise ModelRunError(f"{path} line {number}: not 'name value'")
            header[words[0]] = words[1]
            continue
        try:
            split = words.index("codes")
            pairs = words[:split]
            fields = dict(zip(pairs[0::2], pairs[1::2]))
            record = {name: int(fields[name]) for name in
                      ("start", "start_code", "ideal_code", "opened", "state", "locked",
                       "cause", "lock_register", "words")}
            record["phase_ps"] = float(fields["phase_ps"])
            record["codes"] = [int(word) for word in words[split + 1:]]
        except (ValueError, KeyError) as error:
            raise ModelRunError(f"{path} line {number}: garbled start line ({error})") from error
        if len(pairs) % 2 or len(record["codes"]) != record["words"]:
            raise ModelRunError(f"{path} line {number}: {len(record['codes'])} codes for "
                                f"{record['words']} words")
        starts.append(record)
    for name in ("starts", "run_words", "params"):
        if name not in header:
            raise ModelRunError(f"{path}: header {name} missing")
    if len(starts) != int(header["starts"]):
        raise ModelRunError(f"{path}: {len(starts)} starts of {header['starts']}")
    return header, starts


def read_waveform(prefix):
    """(time_ps, v_mv, instants_ps) dumped by lock_tb under PREFIX."""
    prefix = Path(prefix)
    wave_path = prefix.with_name(prefix.name + "_wave.txt")
    instants_path = prefix.with_name(prefix.name + "_instants.txt")
    for path in (wave_path, instants_path):
        if not path.is_file():
            raise ModelRunError(f"{path} was not written")
    wave = np.loadtxt(wave_path, ndmin=2)
    instants = np.loadtxt(instants_path, ndmin=2)
    if wave.shape[1] != 2 or wave.shape[0] < 2:
        raise ModelRunError(f"{wave_path}: expected time and voltage columns")
    if instants.shape[1] != 3 or instants.shape[0] < 2:
        raise ModelRunError(f"{instants_path}: expected time, slicer and code columns")
    return wave[:, 0], wave[:, 1], instants[:, 0]


def run_corner(params_path):
    """Corner named by the note that the block runs wrote into PARAMS_PATH."""
    path = Path(params_path)
    if not path.is_file():
        raise ModelRunError(f"{path}: no parameter file")
    corners = [line.split("block runs at corner", 1)[1].split() for line in path.read_text().splitlines()
               if line.startswith("#") and "block runs at corner" in line]
    if len(corners) != 1 or len(corners[0]) != 1:
        raise ModelRunError(f"{path}: no single 'block runs at corner NAME' note")
    return corners[0][0]


def status_of(record):
    if not record["opened"]:
        return "no gate opening"
    if record["state"] == 6:
        return f"FAIL: {CAUSES.get(record['cause'], 'cause ' + str(record['cause']))}"
    if record["locked"] and record["state"] == 4:
        return "locked"
    return f"time-out in {STATES.get(record['state'], str(record['state']))}"


def results_of(params_path, header, records, prefix):
    """StartResults, the ideal code of each start taken from the dumped eye."""
    params = lock_measure.read_params(params_path)
    time_ps, v_mv, _ = read_waveform(prefix)
    eye = lock_measure.eye_phase(time_ps, v_mv, lock_measure._needed(params, "ui_ps"))
    reference = records[DUMP_START]["phase_ps"] if len(records) > DUMP_START else records[0]["phase_ps"]
    run_words = int(header["run_words"])

    results = []
    for record in records:
        centre = eye.centre_ps + record["phase_ps"] - reference
        ideal = lock_measure.ideal_code(params, centre)
        status = status_of(record)
        if record["codes"]:
            lock = lock_measure.lock_time(record["codes"], ideal, failed=(status != "locked"))
        else:
            lock = None
        results.append(StartResult(record["start"], record["phase_ps"], record["start_code"],
                                   ideal, lock, status, run_words, record["codes"],
                                   record["ideal_code"], record["lock_register"]))
    return results, eye


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------
def run_starts(params_path, folder, starts=200, seed=1):
    """Train from STARTS phases spread over one turn of data delay."""
    folder = Path(folder).resolve()
    program = compile_model(folder)
    out = folder / "lock_starts.txt"
    prefix = folder / "lock_dump"
    run_vvp(program, folder, {"params": Path(params_path).resolve(), "starts": int(starts),
                              "seed": int(seed), "out": out, "run_words": RUN_WORDS,
                              "dump_start": DUMP_START, "dump_prefix": prefix})
    header, records = parse_starts(out)
    results, _ = results_of(params_path, header, records, prefix)
    return results


def run_training(params_path, folder, start_code, data_delay_ps=0.0):
    """One training run: (found_code, lock_wclk, waveform_path).

    found_code is the applied code at the end of the run. lock_wclk is None
    when the code did not settle within 2 of the ideal code. A run in which
    the logic declared no lock raises ModelRunError, since it found no code.
    """
    folder = Path(folder).resolve()
    program = compile_model(folder)
    out = folder / "training.txt"
    prefix = folder / "training"
    run_vvp(program, folder, {"params": Path(params_path).resolve(), "starts": 1,
                              "out": out, "run_words": RUN_WORDS, "dump_start": 0,
                              "dump_prefix": prefix, "start_code": int(start_code),
                              "data_delay_ps": float(data_delay_ps)})
    header, records = parse_starts(out)
    results, _ = results_of(params_path, header, records, prefix)
    result = results[0]
    if result.status != "locked":
        raise ModelRunError(f"training from code {start_code} did not lock: {result.status}")
    return result.codes[-1], result.lock_wclk, prefix.with_name(prefix.name + "_wave.txt")


# ----------------------------------------------------------------------------
# Received bits at a fixed code
# ----------------------------------------------------------------------------
def parse_vote_words(path, code=None):
    """(data, edge) serial streams of a votes_tb output file, oldest bit first.

    Raises on a missing or garbled file, a word count other than the header's,
    or a code other than CODE.
    """
    header, data, edge = {}, [], []
    for number, words in _output_lines(path):
        try:
            if words[0] == "word" and len(words) == 4:
                float(words[1])
                values = [int(words[2]), int(words[3])]
                if not all(0 <= value <= 255 for value in values):
                    raise ValueError("a byte out of range")
                data += [(values[0] >> bit) & 1 for bit in range(8)]
                edge += [(values[1] >> bit) & 1 for bit in range(8)]
            elif len(words) == 2 and words[0] in ("code", "edge_code", "words"):
                header[words[0]] = int(words[1])
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ModelRunError(f"{path} line {number}: garbled ({error})") from error
    missing = [name for name in ("code", "edge_code", "words") if name not in header]
    if missing:
        raise ModelRunError(f"{path}: header {', '.join(missing)} missing")
    if len(data) != 8 * header["words"]:
        raise ModelRunError(f"{path}: {len(data) // 8} words of {header['words']}")
    if header["edge_code"] != (header["code"] + 16) % 64:
        raise ModelRunError(f"{path}: edge code {header['edge_code']} is not code + 16")
    if code is not None and header["code"] != code:
        raise ModelRunError(f"{path}: code {header['code']}, expected {code}")
    return np.array(data, dtype=np.int64), np.array(edge, dtype=np.int64)


def run_fixed_code(params_path, folder, code, words):
    """Model's RX_DATA and RX_EDGE streams with the codes held at CODE."""
    folder = Path(folder).resolve()
    program = compile_bench(folder, "votes_tb")
    out = folder / f"votes_{code}.txt"
    run_vvp(program, folder, {"params": Path(params_path).resolve(), "code": int(code),
                              "words": int(words), "out": out})
    return parse_vote_words(out, code)
