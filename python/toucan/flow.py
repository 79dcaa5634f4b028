import json
import math
from pathlib import Path

DRC_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def route_violations(metrics_path):
    """Violations left after detailed routing, from the flow's metrics of the route step."""
    path = Path(metrics_path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    value = metrics.get(DRC_KEY)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{path} holds no count under {DRC_KEY}")
    return value


def worst_slack(text, label):
    """The one line 'LABEL SLACK' that the timing script printed for label."""
    values = []
    for line in text.splitlines():
        if line.startswith(label + " "):
            try:
                value = float(line[len(label) + 1:])
            except ValueError as error:
                raise FlowError(f"unparsed slack line: {line!r}") from error
            if not math.isfinite(value):
                raise FlowError(f"slack is not finite: {line!r}")
            values.append(value)
    if len(values) != 1:
        raise FlowError(f"expected one '{label}' slack line, found {len(values)}")
    return values[0]
