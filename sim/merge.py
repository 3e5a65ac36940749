from dataclasses import dataclass

from sim.spice import SimulationError

# Blocks are drawn as many small devices so that their mismatch averages: the pump's legs, the regulator's pass
# devices, the divider's mains. The benches simulate the nominal netlist with them merged, which gives the same
# circuit at a third to a half of the CPU time: parallel devices of one model and length become one device of
# their summed fins, and parallel stacks one stack. A mismatch seed is drawn on the netlist as it stands and is
# simulated unmerged.
MERGED_NETLIST = "blocks_merged.spice"


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list
    comment: str

    @property
    def fins(self):
        return int(dict(self.parameters).get("nfin", "1"))

    @property
    def shape(self):
        return self.model, tuple((key, value) for key, value in self.parameters if key != "nfin")


def device(line):
    """The device on a line, or None when the line is not one this merge reads."""
    body, _, comment = line.partition("$")
    words = body.split()
    if len(words) < 6 or not words[0].upper().startswith("N") or any("=" in word for word in words[1:6]):
        return None
    parameters = []
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            return None
        parameters.append((key.lower(), value))
    keys = dict(parameters)
    if not keys.get("nfin", "1").isdigit() or "m" in keys or "nf" in keys:
        return None
    return Device(words[0], words[1:5], words[5], parameters, comment.strip())


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merged_body(body, ports):
    entries = [(line, device(line)) for line in body]
    devices = [found for _, found in entries if found]

    # Nodes that a port, a gate, a bulk or any other element touches stay as they are
    fixed = set(ports)
    for line, found in entries:
        words = line.split("$")[0].split()
        if found:
            fixed.update((found.nodes[1], found.nodes[3]))
        elif words and not words[0].startswith(("*", ".")):
            fixed.update(word for word in words[1:] if "=" not in word)

    # Parallel stacks: an inner node between two channels, its stack alike, takes the first alike node's name
    channels = {}
    for each in devices:
        for slot in (0, 2):
            channels.setdefault(each.nodes[slot], []).append(each)
    alike = {}
    for node, touching in channels.items():
        if node in fixed or len(touching) != 2 or touching[0] is touching[1]:
            continue
        signature = tuple(sorted((each.shape, each.fins, tuple("*" if name == node else name for name in each.nodes))
                                 for each in touching))
        alike.setdefault(signature, []).append(node)
    renamed = {node: nodes[0] for nodes in alike.values() for node in nodes[1:]}
    for each in devices:
        each.nodes = [renamed.get(node, node) for node in each.nodes]

    # Parallel devices
    groups = {}
    for each in devices:
        groups.setdefault((tuple(each.nodes),) + each.shape, []).append(each)
    lines = []
    for line, found in entries:
        if found is None:
            lines.append(line)
            continue
        group = groups[(tuple(found.nodes),) + found.shape]
        if group[0] is not found:
            continue
        fins = sum(member.fins for member in group)
        words = [found.name, *found.nodes, found.model]
        words += [f"{key}={fins if key == 'nfin' else value}" for key, value in found.parameters]
        if "nfin" not in dict(found.parameters):
            words.append(f"nfin={fins}")
        lines.append(" ".join(words) + (f" $ {found.comment}" if found.comment else ""))
    return lines


def merged_devices(text):
    """The netlist with each subcircuit's parallel devices and parallel stacks merged, and the number of devices
    before and after. A device with delvtrand is refused, since a seed is simulated as drawn."""
    lines = joined_lines(text)
    merged, before, after = [], 0, 0
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words[:1] != [".subckt"] or len(words) < 2:
            merged.append(lines[index])
            index += 1
            continue
        end = next((number for number in range(index, len(lines)) if lines[number].split()[:1] == [".ends"]), None)
        if end is None:
            raise SimulationError(f"subcircuit {words[1]} has no .ends")
        body = lines[index + 1:end]
        for line in body:
            name = (line.split() or [""])[0]
            if name.upper().startswith("N") and device(line) is None:
                raise SimulationError(f"{name} in {words[1]} is not a device line that the merge reads")
            if name.upper().startswith("N") and "delvtrand" in dict(device(line).parameters):
                raise SimulationError(f"{name} in {words[1]} has mismatch drawn, so it is not merged")
        kept = merged_body(body, words[2:])
        before += sum(1 for line in body if device(line))
        after += sum(1 for line in kept if device(line))
        merged += [lines[index]] + kept + [lines[end]]
        index = end + 1
    return "\n".join(merged) + "\n", before, after
