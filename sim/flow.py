import re


class FlowError(RuntimeError):
    pass


CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")


# ROUTING
def violations(log):
    """Routing violations after the last iteration of detailed routing, from its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not found:
        raise FlowError("the detailed routing log gives no count of violations")
    try:
        return int(found[-1])
    except ValueError:
        raise FlowError(f"unreadable count of violations: {found[-1]}") from None


# SLACK
def slacks(report):
    """Worst slack in ps for each kind and corner over its path groups, from the sections of the slack report."""
    groups = {}
    section = None
    ended = False
    for line in report.splitlines():
        words = line.split()
        if words[:1] == ["SECTION"]:
            if ended:
                raise FlowError("a section after the report's end")
            if words[1:] == ["end"]:
                ended = True
                section = None
                continue
            if len(words) != 3 or words[1] not in KINDS or words[2] not in CORNERS:
                raise FlowError(f"unknown section: {line.strip()}")
            section = (words[1], words[2])
            if section in groups:
                raise FlowError(f"section {line.strip()} twice")
            groups[section] = None
            continue
        if section is None or not words:
            continue
        if words == ["Group", "Slack"]:
            groups[section] = []
            continue
        if groups[section] is None or set(line.strip()) == {"-"}:
            continue
        try:
            groups[section].append(float(words[-1]))
        except ValueError:
            raise FlowError(f"unreadable slack: {line.strip()}") from None
    values = {}
    for kind in KINDS:
        for corner in CORNERS:
            found = groups.get((kind, corner))
            if not found:
                raise FlowError(f"no slack for {kind} {corner}")
            values[(kind, corner)] = min(found)
    if not ended:
        raise FlowError("the slack report does not end")
    return values


def worst(values, kind):
    """The lowest slack of a kind over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: values[(kind, name)])
    return values[(kind, corner)], corner
