"""Threshold mismatch for ngspice decks."""

import math
import re
import zlib

import numpy as np

# Stated threshold offset of a one-fin device, sigma. It sits slightly above the specification's 27 mV
# so that the RMS of a finite draw does not fall below it.
SIGMA_ONE_FIN = 0.028


def joined(text):
    """Return the lines of a netlist with continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def definitions(*texts):
    """Return {name: (header words, body lines)} of every subcircuit in the netlists."""
    found = {}
    for text in texts:
        current = None
        for line in joined(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {words[1]} opens inside {current}")
                current = words[1].lower()
                if current in found:
                    raise ValueError(f"subcircuit {current} defined twice")
                found[current] = (words[1:], [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends outside a subcircuit")
                current = None
            elif current is not None:
                found[current][1].append(line)
        if current is not None:
            raise ValueError(f"subcircuit {current} is not closed")
    return found


def instance_cell(words, cells):
    """Return the subcircuit name of an instance line, the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names or names[-1].lower() not in cells:
        raise ValueError(f"instance {words[0]} of an unknown subcircuit")
    return names[-1].lower()


NFIN = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", re.I)


def device(line, sigma, value):
    """Return a transistor line with its threshold offset, sigma / sqrt(nfin) times value."""
    match = NFIN.search(line)
    if not match:
        raise ValueError(f"transistor without nfin: {line}")
    if re.search(r"\bdelvtrand\s*=", line, re.I):
        raise ValueError(f"transistor already carries a threshold offset: {line}")
    fins = match[1].strip("{}")
    return f"{line} delvtrand={{{sigma * value:.6e}/sqrt({fins})}}"


def draw(seed, path):
    """Return the normal draw of the device at path for seed."""
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).standard_normal())


def mismatched(top, texts, seed, sigma=SIGMA_ONE_FIN):
    """Return (netlist, devices) for the top-level lines with a threshold offset on every transistor.

    Each instance of a subcircuit gets a copy of its own, named after its path, so no two instances
    share a draw. Transistor lines at the top level get one as well. Each draw comes from a normal
    generator seeded with seed and the device's path, so a device keeps its draw in every deck that
    holds it under the same path. devices lists the ngspice path of each transistor.
    """
    cells = definitions(*texts)
    copies, devices = [], []

    def expand(lines, path):
        out = []
        for line in lines:
            words = line.split()
            first = words[0][0].lower()
            if first == "n":
                name = ".".join([*path, words[0]]).lower()
                out.append(device(line, sigma, draw(seed, name)))
                devices.append(name)
            elif first == "x":
                cell = instance_cell(words, cells)
                name = f"{cell}__{'_'.join([*path, words[0]]).lower()}"
                header, body = cells[cell]
                inner = expand(body, [*path, words[0]])
                copies.append("\n".join([".subckt " + " ".join([name, *header[1:]]), *inner, f".ends {name}"]))
                index = max(k for k, word in enumerate(words) if word.lower() == cell)
                out.append(" ".join(words[:index] + [name] + words[index + 1:]))
            else:
                out.append(line)
        return out

    body = expand(joined(top), [])
    return "\n".join(copies + body) + "\n", devices


def readback(devices):
    """Return control lines that print each transistor's threshold offset and fin count."""
    lines = []
    for number, path in enumerate(devices):
        lines.append(f"let vt_{number} = @n.{path}[delvtrand]")
        lines.append(f"let fin_{number} = @n.{path}[nfin]")
        lines.append(f'echo "device {number} $&vt_{number} $&fin_{number}"')
    return lines


def applied(log, count):
    """Read the offsets and fin counts that ngspice reports; raise unless every device is there once."""
    found = {}
    for match in re.finditer(r"^device (\d+) (\S+) (\S+)\s*$", log, re.M):
        number = int(match[1])
        if number in found:
            raise ValueError(f"device {number} reported twice")
        found[number] = (float(match[2]), float(match[3]))
    if sorted(found) != list(range(count)):
        raise ValueError(f"{len(found)} of {count} devices reported")
    offsets = np.array([found[k][0] for k in range(count)])
    fins = np.array([found[k][1] for k in range(count)])
    if not np.all(np.isfinite(offsets)) or np.any(fins < 1):
        raise ValueError("unparsed offset or fin count")
    return offsets, fins


def sigma_one_fin(offsets, fins):
    """RMS of the threshold offsets scaled to one fin, in volts."""
    scaled = np.asarray(offsets) * np.sqrt(np.asarray(fins))
    if scaled.size == 0:
        raise ValueError("no devices")
    return math.sqrt(float(np.mean(scaled ** 2)))
