"""Checks of ngspice logs."""

import re


class LogError(Exception):
    """A log that shows a failed simulation step, or can't show that it passed."""


# Notes in which ngspice 45 names its operating-point methods
STEP = re.compile(r"(?:Note|Warning): (dynamic gmin|true gmin|spice3 gmin|gmin|source) stepping "
                  r"(completed|failed)", re.IGNORECASE)
START = re.compile(r"Note: Starting (dynamic gmin|true gmin|spice3 gmin|gmin|source) stepping",
                   re.IGNORECASE)
TRANSIENT_OP = re.compile(r"Transient op (started|finished successfully)", re.IGNORECASE)
FATAL = re.compile(r"operating point could not be simulated|Transient solution failed|"
                   r"Transient op failed|Too many analog/event-driven solution alternations",
                   re.IGNORECASE)
SOLUTION = re.compile(r"^\s*Initial Transient Solution\s*$", re.MULTILINE)


def read_log(path):
    try:
        return open(path, errors="replace").read()
    except OSError as error:
        raise LogError(f"can't read {path}: {error}") from error


def operating_point(text, transients=1):
    """How ngspice reached the operating points of the log's transients.

    Returns "newton" when the first Newton solve converged, or the stepping
    method that converged after any earlier ones failed. Raises LogError
    when every method failed, when the start state came from ngspice's
    transient op (a pseudo-transient that ends wherever it stops, not a
    solved operating point), or when the log is empty, cut short or holds
    a method with no outcome, or when the log holds another number of
    transients than the deck runs.
    """
    if not text.strip():
        raise LogError("the log is empty")

    fatal = FATAL.search(text)
    if fatal:
        raise LogError(f"the operating point failed ({fatal.group(0)})")
    transient = TRANSIENT_OP.search(text)
    if transient:
        raise LogError("gmin and source stepping failed, and the transient starts from the end of "
                       "ngspice's transient op, not from a solved operating point")

    # Pair each method with its outcome in the order ngspice wrote them to stderr
    running, last = None, None
    for match in re.finditer(f"{START.pattern}|{STEP.pattern}", text, re.IGNORECASE):
        started, stepped, outcome = match.group(1), match.group(2), match.group(3)
        if started:
            if running:
                raise LogError(f"{running} stepping started and gave no outcome")
            running = started.lower()
            continue
        if stepped.lower() != running:
            raise LogError(f"{stepped} stepping {outcome} without having started")
        running, last = None, (stepped.lower(), outcome.lower())
    if running:
        raise LogError(f"{running} stepping started and gave no outcome")
    if last and last[1] == "failed":
        raise LogError(f"{last[0]} stepping failed and no later method converged")

    solutions = len(SOLUTION.findall(text))
    if solutions != transients:
        raise LogError(f"the log reports {solutions} initial transient solutions, not {transients}")
    return f"{last[0]} stepping" if last else "newton"
