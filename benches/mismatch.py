"""Seeded threshold mismatch"""

import math
import re
import zlib

import numpy as np

SIGMA_V = 0.02


class MismatchError(RuntimeError):
    """A netlist that cannot be given its draws."""


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MismatchError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each subcircuit's ports and body lines, by lower-case name."""
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            found[current] = dict(ports=words[2:], body=[])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError("an .ends closes no subcircuit")
            current = None
        elif current is not None:
            found[current]["body"].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return found


def copies_of(words):
    """The device's m, and its words without it."""
    rest = [word for word in words if not word.lower().startswith("m=")]
    given = [word for word in words if word.lower().startswith("m=")]
    if len(given) > 1:
        raise MismatchError(f"{words[0]} gives m twice")
    if not given:
        return 1, rest
    value = given[0].split("=", 1)[1]
    try:
        copies = int(value)
    except ValueError:
        raise MismatchError(f"{words[0]} has m={value}, not a whole number") from None
    if copies < 1:
        raise MismatchError(f"{words[0]} has m={copies}")
    return copies, rest


def draws(seed, path, copies, sigma_v=SIGMA_V):
    """The offsets of one device's copies, the same for a path whatever order devices are met in."""
    generator = np.random.default_rng([int(seed), zlib.crc32(path.lower().encode())])
    return sigma_v * generator.standard_normal(copies)


class Mismatch:
    """Every transistor below the given instances with its own seeded threshold offset.

    A device of m = M stands for M copies. Expanded, it becomes M instances with a draw each. Collapsed,
    it keeps m = M with one offset, the mean of the same M draws, whose sigma is sigma_v over the root of M.
    The map extra adds its offset to every copy of each device it names by path.
    """

    def __init__(self, text, seed, sigma_v=SIGMA_V, expand=False, extra=None):
        if not (isinstance(seed, int) and seed >= 0):
            raise MismatchError(f"seed {seed!r} is not a whole number of at least 0")
        if not (sigma_v >= 0 and math.isfinite(sigma_v)):
            raise MismatchError(f"sigma {sigma_v!r} V is not a finite level of at least 0")
        self.cells = subcircuits(text)
        self.seed = seed
        self.sigma_v = sigma_v
        self.expand = expand
        self.offsets = {}
        self.written = {}
        self.extra = {}
        for path, offset in (extra or {}).items():
            if not (isinstance(offset, (int, float)) and math.isfinite(offset)):
                raise MismatchError(f"the added offset of {path} is {offset!r}, not a number")
            self.extra[path.lower()] = float(offset)
        self.unused = set(self.extra)

    def instance(self, line, prefix=""):
        """An instance line of the bench, pointed at its own copy of the subcircuit."""
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise MismatchError(f"{words[0]} is not a subcircuit instance")
        cell = words[-1].lower()
        if cell not in self.cells:
            raise MismatchError(f"{words[0]} uses {words[-1]}, which the netlist does not hold")
        path = f"{prefix}{words[0]}".lower()
        return " ".join(words[:-1] + [self.copy(cell, path)])

    def copy(self, cell, path):
        name = f"{cell}__{path.replace('.', '_')}"
        if name in self.written:
            raise MismatchError(f"instance {path} is placed twice")
        body = []
        for line in self.cells[cell]["body"]:
            words = line.split()
            letter = words[0][0].lower()
            if letter == "x":
                body.append(self.instance(line, f"{path}."))
            elif letter in "nm":
                body += self.device(words, f"{path}.{words[0]}".lower())
            else:
                body.append(line)
        ports = " ".join(self.cells[cell]["ports"])
        self.written[name] = "\n".join([f".subckt {name} {ports}"] + body + [f".ends {name}"])
        return name

    def device(self, words, path):
        copies, rest = copies_of(words)
        offsets = draws(self.seed, path, copies, self.sigma_v) + self.extra.get(path, 0.0)
        self.unused.discard(path)
        if self.expand:
            lines = []
            for index, offset in enumerate(offsets):
                self.offsets[f"{path}_{index + 1}"] = float(offset)
                lines.append(" ".join([f"{rest[0]}_{index + 1}"] + rest[1:] + [f"delvtrand={offset:.6e}"]))
            return lines
        offset = float(np.mean(offsets))
        self.offsets[path] = offset
        extra = [f"m={copies}"] if copies > 1 else []
        return [" ".join(rest + extra + [f"delvtrand={offset:.6e}"])]

    def definitions(self):
        """Every subcircuit copy that the instances placed so far need."""
        return "\n".join(self.written.values())


def mismatched(text, instance_lines, seed, sigma_v=SIGMA_V, expand=False, extra=None):
    """The bench's instance lines pointed at seeded copies, the copies, and each device's offset."""
    mismatch = Mismatch(text, seed, sigma_v, expand, extra)
    lines = [mismatch.instance(line) for line in instance_lines]
    if mismatch.unused:
        raise MismatchError(f"no device below the instances is named {', '.join(sorted(mismatch.unused))}")
    return lines, mismatch.definitions(), mismatch.offsets
