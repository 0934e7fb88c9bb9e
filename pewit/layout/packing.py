# Floor-plan packing

from .router import beyond


def apart(first, second, gap):
    """True when two boxes keep at least gap between them in x or in y."""
    return (first[2] + gap <= second[0] + 1e-9 or second[2] + gap <= first[0] + 1e-9
            or first[3] + gap <= second[1] + 1e-9 or second[3] + gap <= first[1] + 1e-9)


def mirror(box):
    return (-box[2], box[1], -box[0], box[3])


def after(value):
    return beyond(value, 1, 0)


def before(value):
    return beyond(value, -1, 0)


class Packer:
    """Free places for new boxes among the boxes already drawn, about the symmetry axis x = 0.

    A box goes where it grows the cell's bounding box least, and among equal growths nearest its target.
    The cell's box is symmetric about the axis, so its area is twice its half-width times its height. A
    box that must stay level with a net spans the given height, such as a coupling capacitor level with
    the row that it feeds.
    """

    def __init__(self, boxes, floor, gap):
        self.boxes = []
        for box in boxes:
            self.add(box)
        if not self.boxes:
            raise ValueError("packing needs at least one drawn box")
        self.floor = floor
        self.gap = gap

    def add(self, box):
        box = tuple(float(value) for value in box)
        if len(box) != 4 or not (box[0] < box[2] and box[1] < box[3]):
            raise ValueError(f"not a box (left, bottom, right, top): {box}")
        self.boxes.append(box)

    def free(self, box):
        return box[1] >= self.floor - 1e-9 and all(apart(box, other, self.gap) for other in self.boxes)

    def place(self, width, height, target, pair=False, level=None, reach=None, below=None):
        """The lower-left corner of the best free box of that size.

        target is the (x, y) that the box should lie near, by the distance from the point to the box. For a
        pair the box is the right-hand one, its mirror image must be free too, and the two keep the gap across
        the axis. With a reach,
        a box within that distance of the target goes first, whatever it grows. With below, the box's top
        stays at or under that height.
        """
        xs = {before(target[0] - width / 2), after(target[0] - width / 2)}
        ys = {before(target[1] - height / 2), after(target[1] - height / 2), after(self.floor)}
        for box in self.boxes:
            for edge in (box[2], -box[0]):
                xs.add(after(edge + self.gap))
            for edge in (box[0], -box[2]):
                xs.add(before(edge - self.gap - width))
            ys.add(after(box[3] + self.gap))
            ys.add(before(box[1] - self.gap - height))
        if pair:
            xs = {x for x in xs if x >= after(self.gap / 2)} | {after(self.gap / 2)}
        if level is not None:
            ys |= {before(level - height / 2), after(level - height / 2)}
            ys = {y for y in ys if y <= level <= y + height}
        if below is not None:
            ys = {y for y in ys if y + height <= below + 1e-9} | {before(below - height)}
        half = max(max(-box[0], box[2]) for box in self.boxes)
        bottom = min(box[1] for box in self.boxes)
        top = max(box[3] for box in self.boxes)
        base = 2 * half * (top - bottom)

        # Rank every candidate first, since the growth and distance are cheap and the overlap test is not
        ranked = []
        for x in xs:
            for y in ys:
                grown = max(half, -x, x + width)
                area = 2 * grown * (max(top, y + height) - min(bottom, y))
                distance = (max(x - target[0], 0, target[0] - x - width)
                            + max(y - target[1], 0, target[1] - y - height))
                far = reach is not None and distance > reach
                ranked.append((far, round(area - base), round(distance, 6), x, y))
        ranked.sort()
        for _, _, _, x, y in ranked:
            box = (x, y, x + width, y + height)
            if self.free(box) and (not pair or self.free(mirror(box))):
                return x, y
        raise ValueError(f"no free place for a {width:.2f} x {height:.2f} um box")
