# Grid router on Metal3 and Metal4

import heapq
import math

import numpy as np

from . import rules

LAYERS = (3, 4)
PREFERRED = {0: (1, 0), 1: (0, 1)}
STEP_COST = 1
WRONG_WAY_COST = 3
VIA_COST = 4
MARGIN = 40


class RoutingError(RuntimeError):
    """A net that the router could not connect."""


def snap(value):
    """Nearest grid coordinate, rounding halves away from zero so that mirrored points snap alike."""
    steps = abs(value) / rules.GRID
    return math.copysign(math.floor(steps + 0.5 + 1e-9) * rules.GRID, value) if steps else 0.0


def beyond(value, direction, margin):
    """First grid coordinate at least margin past value in the direction of sign direction."""
    return direction * math.ceil((value * direction + margin) / rules.GRID - 1e-9) * rules.GRID


class Grid:
    """Occupancy of the routing grid. The grid is symmetric about x = 0."""

    def __init__(self, half_width, bottom, top):
        self.half = int(math.ceil(half_width / rules.GRID))
        self.bottom = int(math.floor(bottom / rules.GRID))
        self.columns = 2 * self.half + 1
        self.rows = int(math.ceil(top / rules.GRID)) - self.bottom + 1
        self.owner = np.zeros((2, self.columns, self.rows), dtype=np.int32)
        self.halo = np.zeros((2, self.columns, self.rows), dtype=np.int32)
        self.names = {}
        self.paths = []
        self.pins = {}

    def node(self, layer, x, y):
        column = int(round(x / rules.GRID)) + self.half
        row = int(round(y / rules.GRID)) - self.bottom
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            raise RoutingError(f"point ({x:.3f}, {y:.3f}) lies outside the routing grid")
        return (LAYERS.index(layer), column, row)

    def point(self, node):
        return ((node[1] - self.half) * rules.GRID, (node[2] + self.bottom) * rules.GRID)

    def mirror(self, node):
        return (node[0], self.columns - 1 - node[1], node[2])

    def number(self, net):
        return self.names.setdefault(net, len(self.names) + 1)

    def free_for(self, number, node):
        owner = self.owner[node]
        halo = self.halo[node]
        return owner in (0, number) and halo in (0, number)

    def claim(self, number, node):
        if not self.free_for(number, node):
            raise RoutingError(f"node {self.point(node)} on Metal{LAYERS[node[0]]} is taken")
        layer, column, row = node
        self.owner[node] = number
        for near_column in range(max(column - 1, 0), min(column + 2, self.columns)):
            for near_row in range(max(row - 1, 0), min(row + 2, self.rows)):
                current = self.halo[layer, near_column, near_row]
                self.halo[layer, near_column, near_row] = number if current in (0, number) else -1

    def claim_box(self, net, layer, box):
        """Give a drawn metal box to a net: every node whose track touches it. Returns the nodes."""
        number = self.number(net)
        left, bottom, right, top = box
        half = rules.TRACK / 2
        first = int(math.floor((left - half) / rules.GRID)) + 1
        last = int(math.ceil((right + half) / rules.GRID)) - 1
        low = int(math.floor((bottom - half) / rules.GRID)) + 1
        high = int(math.ceil((top + half) / rules.GRID)) - 1
        nodes = []
        for column in range(first, last + 1):
            for row in range(low, high + 1):
                node = self.node(layer, column * rules.GRID, row * rules.GRID)
                self.claim(number, node)
                nodes.append(node)
        return nodes

    def add_pin(self, net, layer, x, y):
        number = self.number(net)
        node = self.node(layer, x, y)
        self.claim(number, node)
        self.pins.setdefault(net, []).append(node)
        return node

    def route(self, net, tree=None, partner=None):
        """Connect every pin of a net. With a partner net, its mirror image is routed at once."""
        number = self.number(net)
        pins = list(self.pins.get(net, []))
        if partner:
            mirrored = sorted(self.mirror(node) for node in pins)
            if mirrored != sorted(self.pins.get(partner, [])):
                raise RoutingError(f"the pins of {net} and {partner} are not mirror images")
            other = self.number(partner)
        else:
            other = None
        if len(pins) + len(tree or []) < 2:
            raise RoutingError(f"net {net} has fewer than two pins")
        connected = set(tree or [pins[0]])
        waiting = [node for node in pins if node not in connected]
        terminals = set(pins) | connected
        while waiting:
            waiting.sort(key=lambda node: min(abs(node[1] - t[1]) + abs(node[2] - t[2]) for t in connected))
            start = waiting.pop(0)
            path = self._search(number, other, start, connected, terminals)
            if path is None:
                raise RoutingError(f"net {net} could not reach its pin at {self.point(start)}")
            for node in path:
                self.claim(number, node)
                if other:
                    self.claim(other, self.mirror(node))
            self.paths.append((net, path))
            if partner:
                self.paths.append((partner, [self.mirror(node) for node in path]))
            connected.update(path)

    def _search(self, number, other, start, targets, terminals):
        target_columns = [node[1] for node in targets]
        target_rows = [node[2] for node in targets]
        left, right = min(target_columns), max(target_columns)
        low, high = min(target_rows), max(target_rows)
        bounds = (min(left, start[1]) - MARGIN, max(right, start[1]) + MARGIN,
                  min(low, start[2]) - MARGIN, max(high, start[2]) + MARGIN)

        def estimate(node):
            dx = max(left - node[1], 0, node[1] - right)
            dy = max(low - node[2], 0, node[2] - high)
            return dx + dy

        def usable(node):
            if not self.free_for(number, node):
                return False
            if other is None:
                return True
            # Keep a mirrored pair two steps off the axis, so the two halves never touch.
            return abs(node[1] - self.half) >= 2 and self.free_for(other, self.mirror(node))

        queue = [(estimate(start), 0, start)]
        cost = {start: 0}
        came = {}
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node in targets and node != start:
                path = [node]
                while path[-1] != start:
                    path.append(came[path[-1]])
                return path[::-1]
            if spent > cost.get(node, math.inf):
                continue
            layer, column, row = node
            moves = []
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                step = STEP_COST if (abs(dx), abs(dy)) == PREFERRED[layer] else WRONG_WAY_COST
                moves.append(((layer, column + dx, row + dy), step))
            if node not in terminals:
                moves.append(((1 - layer, column, row), VIA_COST))
            for near, step in moves:
                if not (bounds[0] <= near[1] <= bounds[1] and bounds[2] <= near[2] <= bounds[3]):
                    continue
                if not (0 <= near[1] < self.columns and 0 <= near[2] < self.rows):
                    continue
                if near[0] != layer and near in terminals:
                    continue
                if not usable(near):
                    continue
                total = spent + step
                if total < cost.get(near, math.inf):
                    cost[near] = total
                    came[near] = node
                    heapq.heappush(queue, (total + estimate(near), total, near))
        return None

    def shapes(self):
        """(layer, box) of every routed segment and via, in um."""
        half = rules.TRACK / 2
        pad = rules.VIA_PAD / 2
        found = []
        for _, path in self.paths:
            for first, second in zip(path, path[1:]):
                x1, y1 = self.point(first)
                x2, y2 = self.point(second)
                if first[0] == second[0]:
                    metal = rules.METALS[LAYERS[first[0]]]
                    found.append((metal, (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)))
                else:
                    found.append((rules.VIA3, (x1 - rules.V_A / 2, y1 - rules.V_A / 2, x1 + rules.V_A / 2, y1 + rules.V_A / 2)))
                    for metal in (rules.METAL3, rules.METAL4):
                        found.append((metal, (x1 - pad, y1 - pad, x1 + pad, y1 + pad)))
        return found
