"""Mismatch coefficients of the kit"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..spicerun import KIT

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MODELS = Path("libs.tech") / "ngspice" / "models"
PARAMETER_FILE = "sg13g2_moslv_mismatch.lib"
FORM_FILE = "sg13g2_moslv_mod_mismatch.lib"

# Forms in which the model applies each coefficient; the third agauss argument is 1 with mm_ok = 1
SIGMA_ONE = r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)"
AREA = r"sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)"
FORMS = {
    "delvto": re.compile(rf"delvto\s*=\s*'agauss\(\s*0\s*,\s*(\w+)\s*/\s*{AREA}\s*,\s*{SIGMA_ONE}\s*\)'"),
    "factuo": re.compile(rf"factuo\s*=\s*'agauss\(\s*1\s*,\s*(\w+)\s*/\s*{AREA}\s*,\s*{SIGMA_ONE}\s*\)'"),
    "w": re.compile(rf"(?<![\w])w\s*=\s*'agauss\(\s*w\s*,\s*(\w+)\s*,\s*{SIGMA_ONE}\s*\)'"),
    "l": re.compile(rf"(?<![\w])l\s*=\s*'agauss\(\s*l\s*,\s*(\w+)\s*,\s*{SIGMA_ONE}\s*\)'"),
}
MENTIONS = {
    "delvto": re.compile(r"\bdelvto\s*="),
    "factuo": re.compile(r"\bfactuo\s*="),
    "w": re.compile(r"(?<![\w])w\s*=\s*'agauss"),
    "l": re.compile(r"(?<![\w])l\s*=\s*'agauss"),
}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
MM_OK = re.compile(r"\bmm_ok\s*=\s*(\S+)")


class KitError(RuntimeError):
    """The kit's mismatch files are missing, incomplete or in a form this reader does not know."""


@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of a device: vth in V um, beta as a fraction um, dw and dl in um."""

    device: str
    vth: float
    beta: float
    dw: float
    dl: float

    def vth_sigma(self, w_um, l_um, m=1):
        """sigma(Vth) = delvto_mm / sqrt(m W L), W the instance's whole width"""
        return self.vth / math.sqrt(_area(w_um, l_um, m))

    def beta_sigma(self, w_um, l_um, m=1):
        """sigma(beta)/beta = sqrt((factuo_mm / sqrt(m W L))^2 + (dw_mm / W)^2 + (dl_mm / L)^2)"""
        area = _area(w_um, l_um, m)
        return math.sqrt(self.beta ** 2 / area + (self.dw / w_um) ** 2 + (self.dl / l_um) ** 2)

    def pair(self, w_um, l_um, m=1):
        """Sigma of the threshold difference (V) and of the current-factor ratio of two equal devices"""
        return (math.sqrt(2) * self.vth_sigma(w_um, l_um, m),
                math.sqrt(2) * self.beta_sigma(w_um, l_um, m))


def _area(w_um, l_um, m):
    for name, value in (("w", w_um), ("l", l_um), ("m", m)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise KitError(f"device size {name} = {value!r} must be a positive number")
    return m * w_um * l_um


def models_folder(pdk_root=None, kit=KIT):
    """The kit's ngspice model folder under PDK_ROOT"""
    if kit != KIT:
        raise KitError(f"kit {kit} is not supported: the mismatch reader knows only {KIT}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set and no kit root was given")
    return Path(root) / kit / MODELS


def read_lines(path):
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    return path.read_text().splitlines()


def read_parameters(path):
    """Every .param of the mismatch parameter file; any other line than a comment stops"""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = PARAMETER.match(text)
        if not match:
            raise KitError(f"cannot parse line {number} of {path}: {text}")
        name, value = match.groups()
        if name in values:
            raise KitError(f"parameter {name} is set twice in {path}")
        values[name] = float(value)
    return values


def read_forms(path, device):
    """Parameter names that the device's subcircuit applies in the known forms"""
    lines = read_lines(path)

    # Find the device's subcircuit
    start = next((i for i, line in enumerate(lines)
                  if (m := SUBCKT.match(line.strip())) and m.group(1) == device), None)
    if start is None:
        raise KitError(f"no subcircuit {device} in {path}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if end is None:
        raise KitError(f"subcircuit {device} in {path} has no .ends")

    # Check that mismatch is on by default
    header = []
    for line in lines[start:end]:
        if header and not line.strip().startswith("+"):
            break
        header.append(line)
    default = MM_OK.search(" ".join(header))
    if default is None or default.group(1) != "1":
        raise KitError(f"subcircuit {device} in {path} does not default mm_ok to 1")

    # Collect every use of each coefficient; all must be in the known form and agree
    names = {}
    for number in range(start + 1, end):
        line = lines[number]
        for key, mention in MENTIONS.items():
            if not mention.search(line):
                continue
            match = FORMS[key].search(line)
            if match is None:
                raise KitError(f"cannot parse line {number + 1} of {path}: {line.strip()}")
            names.setdefault(key, set()).add(match.group(1))
    for key in FORMS:
        if key not in names:
            raise KitError(f"subcircuit {device} in {path} applies no {key} mismatch")
        if len(names[key]) > 1:
            raise KitError(f"subcircuit {device} in {path} applies {key} from "
                           f"{', '.join(sorted(names[key]))}")
    return {key: names[key].pop() for key in FORMS}


def read_mismatch(device, pdk_root=None, kit=KIT):
    """Mismatch coefficients of a 1.2 V device, read from the kit at run time"""
    if device not in DEVICES:
        raise KitError(f"device {device} is not one of {', '.join(DEVICES)}")
    folder = models_folder(pdk_root, kit)
    forms = read_forms(folder / FORM_FILE, device)
    parameters = read_parameters(folder / PARAMETER_FILE)

    # Look up each coefficient
    values = {}
    for key, name in forms.items():
        if name not in parameters:
            raise KitError(f"parameter {name} ({key} of {device}) is missing from {folder / PARAMETER_FILE}")
        values[key] = parameters[name]
        if values[key] <= 0:
            raise KitError(f"parameter {name} of {device} is {values[key]}, not positive")

    # Convert the kit's metres to micrometres
    return Mismatch(device=device, vth=values["delvto"], beta=values["factuo"],
                    dw=values["w"] * 1e6, dl=values["l"] * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.kit",
                                     description="print the kit's mismatch coefficients of the 1.2 V devices")
    parser.add_argument("--size", nargs=2, type=float, default=(1.0, 1.0), metavar=("W_UM", "L_UM"),
                        help="size of the example pair (default 1 um by 1 um)")
    args = parser.parse_args(argv)
    try:
        found = [read_mismatch(device) for device in DEVICES]
    except KitError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    # Print the coefficients and the example pair
    w_um, l_um = args.size
    print(f"{'device':14} {'vth mV um':>10} {'beta % um':>10} {'dw nm':>6} {'dl nm':>6} "
          f"{'pair dVth mV':>13} {'pair dbeta %':>13}  at {w_um:g} um by {l_um:g} um")
    for mismatch in found:
        vth, beta = mismatch.pair(w_um, l_um)
        print(f"{mismatch.device:14} {mismatch.vth * 1e3:10.2f} {mismatch.beta * 1e2:10.2f} "
              f"{mismatch.dw * 1e3:6.1f} {mismatch.dl * 1e3:6.1f} {vth * 1e3:13.3f} {beta * 1e2:13.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
