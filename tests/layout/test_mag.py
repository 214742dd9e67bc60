# ==============================================================================
# test_mag.py  Disjoint rectangle cover
# ==============================================================================

from itertools import combinations

from dapper.layout.geometry import Rect
from dapper.layout.mag import disjoint


def area(pieces):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in pieces)


def overlap(first, second):
    return (min(first[2], second[2]) > max(first[0], second[0])
            and min(first[3], second[3]) > max(first[1], second[1]))


def unit_squares(rects):
    return {(x, y) for x1, y1, x2, y2 in rects for x in range(x1, x2) for y in range(y1, y2)}


def test_overlapping_pair():
    # 4 x 2 and 4 x 2 sharing a 2 x 1 corner: 8 + 8 - 2 = 14
    first = Rect("li", 0, 0, 4, 2)
    second = Rect("li", 2, 1, 6, 3)

    pieces = disjoint([first, second])

    assert area(pieces) == 14
    assert not any(overlap(one, other) for one, other in combinations(pieces, 2))
    assert unit_squares(pieces) == unit_squares([(0, 0, 4, 2), (2, 1, 6, 3)])


def test_hole_is_removed():
    # 6 x 6 less a 2 x 2 hole: 36 - 4 = 32
    hole = Rect("li", 2, 2, 4, 4)

    pieces = disjoint([Rect("li", 0, 0, 6, 6)], holes=[hole])

    assert area(pieces) == 32
    assert not any(overlap(piece, (hole.x1, hole.y1, hole.x2, hole.y2)) for piece in pieces)
    assert not any(overlap(one, other) for one, other in combinations(pieces, 2))


def test_nothing_gives_nothing():
    assert disjoint([]) == []
