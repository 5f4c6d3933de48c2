"""Off and on current of single transistors by width, length, corner and temperature"""

import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from soundrows.char import CharError
from soundrows.char.deck import DONE, MARK, NUMBER, marked_lines, model_lines, spice_environment
from soundrows.sizing import SizingError

MODELS = {"pfet": "sky130_fd_pr__pfet_01v8", "nfet": "sky130_fd_pr__nfet_01v8"}

# Source and drain extent beside the gate, as the cells draw it (licon, its spacing to the gate
# and the diffusion's enclosure of it)
DIFFUSION_EXTENT = 0.265


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float

    @property
    def name(self):
        return f"{self.kind}_w{self.width:g}_l{self.length:g}".replace(".", "p")


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        sign = "n" if self.temp < 0 else ""
        return f"{self.process}_{sign}{abs(self.temp):g}C_{self.vdd:g}V".replace(".", "v")


def instance(device, index, vdd):
    """Lines of one device with its own drain source, biased off; the gate source sets on or off"""
    area = device.width * DIFFUSION_EXTENT
    perimeter = 2 * (device.width + DIFFUSION_EXTENT)
    sizes = (f"w={device.width:g} l={device.length:g} ad={area:.6g} as={area:.6g} "
             f"pd={perimeter:.6g} ps={perimeter:.6g}")
    if device.kind == "pfet":
        # Source and body at VDD, drain at 0
        return [f"v_d{index} d{index} 0 0", f"x{index} d{index} g_p vdd vdd {MODELS['pfet']} {sizes}"]
    return [f"v_d{index} d{index} 0 {vdd:g}", f"x{index} d{index} g_n 0 0 {MODELS['nfet']} {sizes}"]


def write_deck(devices, condition, models, gmin):
    lines = [f"* single devices at {condition.name}"]
    lines += model_lines(models, condition.process)
    lines += [
        f".temp {condition.temp:g}",
        f".option gmin={gmin:g}",
        "",
        f"v_vdd vdd 0 {condition.vdd:g}",
        f"v_gp g_p 0 {condition.vdd:g}",
        "v_gn g_n 0 0",
    ]
    for index, device in enumerate(devices):
        lines += instance(device, index, condition.vdd)

    # Off with the gate at the source's rail, then on with it at the other rail
    lines += ["", ".control", "set num_threads=1"]
    for state, gate_p, gate_n in (("off", condition.vdd, 0), ("on", 0, condition.vdd)):
        lines += [f"alter v_gp {gate_p:g}", f"alter v_gn {gate_n:g}", "op"]
        for index, device in enumerate(devices):
            # Current into the drain from its source, positive both ways
            sign = "" if device.kind == "pfet" else "-"
            lines.append(f"let c_{index} = {sign}i(v_d{index})")
            lines.append(f"echo \"{MARK} {state} {index} $&c_{index}\"")
        lines.append("destroy all")
    lines += [f"echo \"{DONE}\"", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_output(text, devices, label):
    """{(state, index): current in A} of every device, or SizingError"""
    lines, done = marked_lines(text, label, SizingError)
    currents = {}
    for line in lines:
        words = line.split()
        if len(words) != 4 or words[1] not in ("off", "on") or not words[2].isdigit():
            raise SizingError(f"{label}: can't read {line.strip()!r}")
        key = (words[1], int(words[2]))
        if key[1] >= len(devices):
            raise SizingError(f"{label}: no device {key[1]}")
        if key in currents:
            raise SizingError(f"{label}: {key[0]} current of device {key[1]} printed twice")
        if not NUMBER.fullmatch(words[3]):
            raise SizingError(f"{label}: current is not a number in {line.strip()!r}")
        currents[key] = float(words[3])

    expected = [(state, index) for state in ("off", "on") for index in range(len(devices))]
    missing = [key for key in expected if key not in currents]
    if missing:
        raise SizingError(f"{label}: output is truncated: {len(missing)} of {len(expected)} currents missing")
    if not done:
        raise SizingError(f"{label}: output is truncated: no end mark")
    for (state, index), current in currents.items():
        if current <= 0:
            raise SizingError(f"{label}: {devices[index].name} {state} current is {current:g} A, not positive")
        if state == "off" and current >= currents[("on", index)]:
            raise SizingError(f"{label}: {devices[index].name} leaks {current:g} A, no less than its on current")
    return currents


def run_deck(deck, folder, name, label):
    """Output of ngspice on the text DECK, run in FOLDER as NAME.sp with the kit's start-up lines"""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        environment = spice_environment(folder)
        stream = open(folder / f"{name}.out", "w")
    except CharError as error:
        raise SizingError(f"{label}: {error}") from None
    except OSError as error:
        raise SizingError(f"{label}: can't write in {folder}: {error.strerror}") from None

    with stream:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise SizingError(f"{label}: can't start ngspice: {error.strerror}") from None
    if result.returncode != 0:
        raise SizingError(f"{label}: ngspice exited with {result.returncode} (see {folder / name}.out)")
    return (folder / f"{name}.out").read_text(errors="replace")


def run(devices, condition, models, gmin, folder):
    """Off and on current of each device at CONDITION, from one ngspice process in FOLDER"""
    label = f"devices/{condition.name}"
    try:
        deck = write_deck(devices, condition, models, gmin)
    except CharError as error:
        raise SizingError(f"{label}: {error}") from None
    currents = read_output(run_deck(deck, folder, "deck", label), devices, label)
    return {devices[index]: {state: currents[(state, index)] for state in ("off", "on")}
            for index in range(len(devices))}


def sweep(widths, lengths, processes, temps, vdd, models, gmin, work, workers):
    """{condition: {device: {"off": A, "on": A}}} over every width, length, process and temperature"""
    devices = [Device(kind, width, length)
               for kind in ("pfet", "nfet") for width in widths[kind] for length in lengths]
    conditions = [Condition(process, temp, vdd) for process in processes for temp in temps]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = pool.map(lambda condition: run(devices, condition, models, gmin,
                                                 Path(work) / "devices" / condition.name), conditions)
        return dict(zip(conditions, results))
