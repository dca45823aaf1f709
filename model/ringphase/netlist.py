import re

import numpy as np


class NetlistError(RuntimeError):
    pass


# PARSING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits of the project's netlist as (ports, default parameters, body lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = (words[1], ports, defaults, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current[0]] = current[1:]
            current = None
        elif current is not None:
            current[3].append(line)
    return subckts


def substitute(text, values):
    """Replace subcircuit parameters inside {...} by their values."""
    def inner(match):
        expression = re.sub(r"[A-Za-z_]\w*",
                            lambda name: f"({values[name.group(0)]})" if name.group(0) in values else name.group(0),
                            match.group(1))
        return "{" + expression + "}"
    return re.sub(r"\{([^}]*)\}", inner, text)


def number(value):
    value = value.strip().strip("{}")
    try:
        return float(eval(value, {"__builtins__": {}}))
    except Exception as error:
        raise NetlistError(f"cannot evaluate {value!r}: {error}") from error


# FLATTENING

class Flattener:
    """Expands the project's blocks into flat device lines, each with its own threshold offset."""

    def __init__(self, netlist_text, sigvt1, seed):
        self.subckts = parse_netlist(netlist_text)
        self.sigvt1 = sigvt1
        self.random = np.random.default_rng(seed)
        self.devices = 0

    def instance(self, path, name, nodes, overrides=None):
        if name not in self.subckts:
            raise NetlistError(f"subcircuit {name} is not in the netlist")
        ports, defaults, body = self.subckts[name]
        if len(nodes) != len(ports):
            raise NetlistError(f"{path}: {name} has {len(ports)} ports, {len(nodes)} given")
        values = dict(defaults)
        values.update(overrides or {})
        mapping = dict(zip(ports, nodes))

        def node(net):
            if net == "0":
                return "0"
            return mapping.get(net, f"{path}.{net}")

        lines = []
        for line in body:
            words = substitute(line, values).split()
            letter = words[0][0].upper()
            flat_name = f"{letter}{path}.{words[0]}"
            if letter == "N":
                lines.append(self.device(flat_name, [node(n) for n in words[1:5]], words[5:]))
            elif letter in "RC":
                lines.append(" ".join([flat_name, node(words[1]), node(words[2])] + words[3:]))
            elif letter == "X":
                split = next(i for i in range(len(words) - 1, 0, -1) if "=" not in words[i])
                child, child_nodes = words[split], [node(n) for n in words[1:split]]
                child_values = dict(word.split("=", 1) for word in words[split + 1:])
                if child in self.subckts:
                    lines += self.instance(f"{path}.{words[0][1:]}", child, child_nodes, child_values)
                else:
                    lines.append(" ".join([flat_name] + child_nodes + words[split:]))
            else:
                raise NetlistError(f"{path}: unexpected line in {name}: {line}")
        return lines

    def device(self, name, nodes, rest):
        fins = [word for word in rest if word.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise NetlistError(f"{name}: no nfin")
        if any(word.lower().startswith("delvtrand=") for word in rest):
            raise NetlistError(f"{name}: already has delvtrand")
        nfin = number(fins[0].split("=", 1)[1])
        offset = self.random.normal(0.0, self.sigvt1 / np.sqrt(nfin))
        self.devices += 1
        return " ".join([name] + nodes + rest + [f"delvtrand={offset:.6f}"])
