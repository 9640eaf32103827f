"""ngspice runs for the project's own scripts: command benches under signoff, the main job and the tester.

Under signoff (a command bench), the models, corner and cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR. Outside signoff (make, pytest) the same lines are
made here from the locked corners in signoff/notch.limits.toml and the kit under $PDK_ROOT.
"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"undefined parameter|unable to open|cannot compute substitute")
FALLBACK = re.compile(r"(?i)transient op started")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SpiceError(RuntimeError):
    """An ngspice run failed: its log names why."""


class OperatingPointError(SpiceError):
    """Newton, gmin and source stepping all failed, and ngspice fell back to a transient operating point.
    That fallback runs 10 us by default, far short of this circuit's settling, so the run counts as failed
    (known-traps.md, "ngspice"; docs/failures.md, entry 6), and so does a fallback that itself stopped with
    "timestep too small" (entry 33): either way the operating point's search failed from this start."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    iptat: float = 20e-9


def corners():
    """The locked corners, by name."""
    table = tomllib.loads((ROOT / "signoff/notch.limits.toml").read_text())
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typ"), c.get("cap", "typ"),
                              c["params"]["iptat"]) for c in table["corner"]}


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SpiceError(f"the kit's ngspice models are not under $PDK_ROOT ({root!r})")
    return Path(root, MODELS)


def header(corner, seed=None):
    """Model, temperature and parameter lines for one corner, as signoff makes them (mismatch with a seed)."""
    models, end = pdk() / "models", "_mismatch" if seed else ""
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner.process}{end}",
             f".lib {models}/cornerMOShv.lib mos_{corner.process}{end}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}{end}",
             f".option seed={seed or 1} method=gear reltol=1e-4 rshunt=1e15 gmin=1e-15",
             f".temp {corner.temp}", f".param vdd={corner.vdd}", f".param iptat={corner.iptat}"]
    return "\n".join(lines) + "\n"


MODEL_OSDI = ROOT / "build/model/notch.osdi"  # model/notch.va compiled by `make model` (OpenVAF)


def spiceinit(folder):
    """The start-up file: the kit's compiled device models and, once built, the IP's Verilog-A model; one thread.
    (Under signoff, its own start-up file loads the same: signoff/notch.toml's [spice] osdi.)"""
    osdi = sorted((pdk() / "osdi").glob("*.osdi")) + ([MODEL_OSDI] if MODEL_OSDI.is_file() else [])
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi))


def netlist_lines():
    """The cells of the IP as .include lines (outside signoff)."""
    return f".include {ROOT / 'cells/notch.sp'}\n" + "".join(
        f".include {ROOT / 'cells' / name}.sp\n" for name in ("ota", "ota_d", "bias", "tmsw", "buf"))


@dataclass
class Setting:
    """Where a script's runs go and what they include: from signoff's environment, or made here.
    op_retries counts the runs made again because an operating point fell back (notch.fixture.run's second
    starts, notch.trim.sweep_all's codes run on their own); the command benches print it. sampled: the run is a
    mismatch sample (its header selects the kit's *_mismatch sections, as signoff's does for a sampled run)."""

    folder: Path
    header: str
    netlist: str
    corner: str
    vdd: float
    op_retries: int = 0
    sampled: bool = False
    warm: str = None  # notch.fixture.warm_start's nodeset: this folder's settled levels, once found

    @classmethod
    def from_environment(cls, corner="tt", folder=None, seed=None):
        if "SIGNOFF_DIR" in os.environ:
            path = os.environ["SIGNOFF_HEADER"]
            return cls(Path(os.environ["SIGNOFF_DIR"]), f'.include "{path}"\n',
                       f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n.include {ROOT / "cells/notch.sp"}\n',
                       os.environ.get("SIGNOFF_CORNER", ""), float(os.environ["SIGNOFF_VDD"]),
                       sampled="_mismatch" in Path(path).read_text())
        folder = Path(folder or ROOT / "build/runs" / corner)
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        return cls(folder, header(corners()[corner], seed), netlist_lines(), corner, corners()[corner].vdd,
                   sampled=seed is not None)

    def run(self, name, body):
        """Run one deck (title, header, cells, body) in the folder; return its 'name = number' values."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.header}{self.netlist}{body}\n.end\n")
        env = dict(os.environ)
        if "SIGNOFF_DIR" not in os.environ:
            env["SPICE_USERINIT_DIR"] = str(self.folder)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                              env=env)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if ERRORS.search(line)]
        if FALLBACK.search(log):
            # before the errors: a fallback that stopped leaves errors after it, and is still the search's failure
            raise OperatingPointError(f"ngspice fell back to a transient operating point on {deck}"
                                      + (f" and stopped: {bad[0].strip()}" if bad else ""))
        if done.returncode or bad:
            raise SpiceError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
        return {m[1].lower(): float(m[2]) for m in map(VALUE.match, log.splitlines()) if m}


def read_ac(path):
    """(f, complex v) from a wrdata file of one complex vector: columns f, re, im."""
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3 or not len(data):
        raise SpiceError(f"{path} holds no complex AC vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def db(x):
    return 20 * math.log10(abs(x))


def read_raw(path):
    """(names, values[point, variable]) of an ngspice binary rawfile (`write`); complex where the plot is."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    data = path.read_bytes()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise SpiceError(f"{path} is not a binary rawfile")
    header = data[:at].decode()
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = [line.split()[1] for line in header.split("Variables:\n", 1)[1].strip().splitlines()]
    width = 2 if "complex" in re.search(r"Flags:(.*)", header).group(1) else 1
    values = np.frombuffer(data[at + 8:], dtype="<f8")
    if len(names) != count or len(values) != points * count * width:
        raise SpiceError(f"{path} holds {len(values)} numbers, not {points} points of {count} variables")
    values = values.reshape(points, count, width)
    return names, values[:, :, 0] + 1j * values[:, :, 1] if width == 2 else values[:, :, 0]
