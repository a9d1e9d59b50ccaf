import math


class Compared:
    """Deviation, share of the limit and verdict of a row that gives `value`, `reference` and `bound`, the limit and
    whether it is absolute or relative."""

    @property
    def deviation(self):
        _, absolute = self.bound
        if absolute:
            return self.value - self.reference
        if self.reference == 0:
            return math.inf
        return self.value / self.reference - 1

    @property
    def share(self):
        return abs(self.deviation) / self.bound[0]

    @property
    def passed(self):
        return self.share <= 1


def worst(rows, error):
    """The row furthest from its reference, counted in shares of its limit."""
    if not rows:
        raise error("no rows to judge")
    return max(rows, key=lambda row: row.share)


def verdict(rows, error, reference):
    """Closing lines of a check report: the furthest row and how many fail."""
    furthest = worst(rows, error)
    failed = [row for row in rows if not row.passed]
    return ["", f"Furthest from {reference}: {furthest.figure} at {furthest.corner}, {100 * furthest.share:.0f} % of "
                f"its limit.",
            f"{len(failed)} of {len(rows)} figures fail." if failed else f"All {len(rows)} figures pass."]


def report(rows, error, reference, columns, cells):
    """A check report: a table line of `cells(row)` and the result for every row, then the verdict."""
    lines = ["| " + " | ".join([*columns, "result"]) + " |", "|" + "---|" * (len(columns) + 1)]
    for row in rows:
        lines.append("| " + " | ".join([*cells(row), "pass" if row.passed else "FAIL"]) + " |")
    return "\n".join(lines + verdict(rows, error, reference)) + "\n"
