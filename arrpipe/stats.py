"""ngspice's own statistics of a transient run (printed with .option acct)."""

from dataclasses import dataclass

FIELDS = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "seconds": "Transient analysis time",
}


@dataclass
class RunStats:
    accepted: int
    rejected: int
    iterations: int
    seconds: float

    def __add__(self, other):
        return RunStats(self.accepted + other.accepted, self.rejected + other.rejected,
                        self.iterations + other.iterations, self.seconds + other.seconds)

    @property
    def iterations_per_point(self):
        return self.iterations / (self.accepted + self.rejected)


def read(text):
    """Statistics from an ngspice log; fails when a field is missing, repeated or not a number."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        for key, label in FIELDS.items():
            if name.strip() == label:
                if key in found:
                    raise ValueError(f"'{label}' appears twice")
                try:
                    found[key] = float(value)
                except ValueError:
                    raise ValueError(f"'{label}' is not a number: {value.strip()!r}") from None
    missing = [FIELDS[key] for key in FIELDS if key not in found]
    if missing:
        raise ValueError("no " + ", ".join(missing) + " in the log (is .option acct set?)")
    for key in ("accepted", "rejected", "iterations"):
        if found[key] < 0 or found[key] != int(found[key]):
            raise ValueError(f"'{FIELDS[key]}' is not a count")
    return RunStats(int(found["accepted"]), int(found["rejected"]), int(found["iterations"]), found["seconds"])
