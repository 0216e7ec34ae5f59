# ==============================================================================
# model.py               runs the SystemVerilog channel model in Icarus
# ==============================================================================

import math
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "sv" / "sigzbp_model.sv", ROOT / "sv" / "sigzbp_model_tb.sv"]
TOP = "sigzbp_model_tb"
RATE_HZ = 500e3


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Values of one corner, in farads, V/V, volts, siemens and seconds."""

    C1: float
    C2: float
    K2: float
    K3: float
    K46: float
    K6: float
    K5: float
    CS1: float
    CS2: float
    CO1: float
    CO2: float
    CADC: float
    GAIN: float
    SWING: float
    GM: float
    ISLEW: float
    TSET: float

    def check(self):
        for name, value in asdict(self).items():
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"model parameter {name} = {value} is not a finite positive value")
        for name in ("C1", "C2", "K46", "K5", "GAIN", "SWING", "GM", "ISLEW", "TSET"):
            if getattr(self, name) <= 0:
                raise ModelError(f"model parameter {name} is zero")


def swing_from_gains(gain, gain_at, output_at):
    """Differential swing of a tanh transfer whose slope falls from gain to gain_at at output_at.

    The slope of SWING tanh(GAIN x / SWING) is GAIN (1 - (v / SWING)^2). A gain
    that does not fall gives a swing of 1000 times output_at, which limits nothing.
    """
    if gain <= 0 or gain_at <= 0:
        raise ModelError("OTA gains must be positive")
    drop = 1 - gain_at / gain
    if drop <= 1e-6:
        return 1000 * output_at
    return output_at / math.sqrt(drop)


class Model:
    """One Icarus image of the model at one corner, run on any number of stimuli."""

    def __init__(self, parameters, folder):
        parameters.check()
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} is not installed")
        self.parameters = parameters
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "sigzbp_model.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.image), "-s", TOP]
        command += [f"-P{TOP}.{name}={value:.12e}" for name, value in asdict(parameters).items()]
        command += [str(path) for path in SOURCES]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()}")

    def run(self, phase2, phase1, name="model"):
        """V1 and the output at the end of each phase 1, for the input at the end of each phase."""
        phase2 = np.asarray(phase2, dtype=float)
        phase1 = np.asarray(phase1, dtype=float)
        if phase2.shape != phase1.shape or phase2.ndim != 1 or phase2.size == 0:
            raise ModelError("give one input value for each phase of each period")
        stimulus = self.folder / f"{name}.in"
        record = self.folder / f"{name}.out"
        np.savetxt(stimulus, np.column_stack([phase2, phase1]), fmt="%.12e")
        record.unlink(missing_ok=True)
        done = subprocess.run(["vvp", "-n", str(self.image), f"+stimulus={stimulus}", f"+record={record}"],
                              capture_output=True, text=True)
        if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
            raise ModelError(f"vvp failed: {(done.stdout + done.stderr).strip()[-400:]}")
        if not record.exists():
            raise ModelError(f"vvp wrote no {record.name}")
        values = np.loadtxt(record, ndmin=2)
        if values.shape != (phase1.size, 2) or not np.all(np.isfinite(values)):
            raise ModelError(f"{record.name} holds {values.shape[0]} finite lines for {phase1.size} periods")
        return values[:, 0], values[:, 1]


def simulate(parameters, phase2, phase1, folder, name="model"):
    return Model(parameters, folder).run(phase2, phase1, name)


def read_parameters(path):
    """Parameters from a file of name-value lines, as the model bench writes them."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: not a name and a value")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]} is not a number") from None
    try:
        return Parameters(**values)
    except TypeError as error:
        raise ModelError(f"{path}: {error}") from None


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in asdict(parameters).items()))


def drive(signal, periods, rate=RATE_HZ, first_s=0.0):
    """Input at the end of each phase, phase 1 of period n ending at first_s + n / rate."""
    ends = first_s + np.arange(periods) / rate
    return signal(ends - 0.5 / rate), signal(ends)
