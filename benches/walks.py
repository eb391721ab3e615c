"""Input walks of the pattern benches: every ordered pair of input vectors, and its cut into segments."""


class WalkError(ValueError):
    pass


def pair_walk(width: int) -> list[tuple[int, ...]]:
    """Input vectors that take every ordered pair of distinct vectors once, from all low back to all low (an
    Euler circuit of the complete directed graph on the vectors). Each vector below the top goes out and back
    to every higher one, and the top vector hands over to the next lower start; for three inputs this is the
    spec bench's own walk."""
    if width < 1:
        raise WalkError("a cell without inputs has no walk")
    count = 2 ** width
    codes = [0]
    for low in range(count - 1):
        if low:
            codes.append(low)
        for high in range(low + 1, count):
            codes.append(high)
            if high < count - 1:
                codes.append(low)
    codes.append(0)
    return [tuple((code >> (width - 1 - bit)) & 1 for bit in range(width)) for code in codes]


def segments(walk, count: int) -> list[tuple[int, list]]:
    """The walk cut into count runs of nearly equal pairs, each as (index of its first vector, its vectors).
    A segment starts at the vector the one before it ends on, so every pair is walked once."""
    pairs = len(walk) - 1
    if not 1 <= count <= pairs:
        raise WalkError(f"{count} segments do not cut a walk of {pairs} pairs")
    bounds = [round(k * pairs / count) for k in range(count + 1)]
    return [(start, list(walk[start:end + 1])) for start, end in zip(bounds, bounds[1:])]
