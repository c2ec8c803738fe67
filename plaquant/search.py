# ------------------------------------------------------------------
# search.py   centred successive-approximation trim search
# ------------------------------------------------------------------

class SearchError(ValueError):
    """Bad arguments or decisions."""


def centred_search(decide, count, bits=3, votes=1, settle=0):
    """Codes of `count` comparators searched at once. Returns (codes, conversions used)."""
    if not isinstance(count, int) or count < 1:
        raise SearchError(f"count must be a positive integer, not {count!r}")
    if not isinstance(bits, int) or bits < 1:
        raise SearchError(f"bits must be a positive integer, not {bits!r}")
    if not isinstance(votes, int) or votes < 1 or votes % 2 == 0:
        raise SearchError(f"votes must be odd and positive (a majority), not {votes!r}")
    if not isinstance(settle, int) or settle < 0:
        raise SearchError(f"settle must be a count of conversions >= 0, not {settle!r}")
    codes = [0] * count
    used = 0

    def one(trial):
        decisions = list(decide(list(trial)))
        if len(decisions) != count or not all(isinstance(d, bool) for d in decisions):
            raise SearchError(f"decide must return {count} booleans (above = True), got {decisions!r}")
        return decisions

    for bit in reversed(range(bits)):
        trial = [code | (1 << bit) for code in codes]
        for _ in range(settle):
            one(trial)
            used += 1
        above = [0] * count
        for _ in range(votes):
            for k, decision in enumerate(one(trial)):
                above[k] += decision
            used += 1
        codes = [trial[k] if 2 * above[k] > votes else codes[k] for k in range(count)]
    return codes, used
