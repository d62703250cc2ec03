import heapq
import itertools

import klayout.db as db
import numpy as np

from brenka import tech
from brenka.route.common import box
from brenka.tech import nm

GRID = 0.015                 # maze pitch; columns (0.45 + 0.51 k), gates and pin tracks (0.48 i) all lie on it
WIRE = 0.16                  # routed Metal1 width
BEND = 10                    # cost of a bend, in grid steps
EDGE_MARGIN = 0.09           # signal Metal1 keeps half the Metal1 space from the cell's sides
UPPER_WIRE = 0.20            # routed Metal2 width
VIA_RUN = 28                 # grid steps a path runs straight after a via (0.42 um)
VIA = 60                     # cost of a Via1
SEARCH_LIMIT = 300000        # expansions of one two-layer search
GREED = 2                    # weight on the distance estimate of the two-layer search


class Maze:
    """A* on a grid of wire centres; a centre is free when a WIRE-wide square there clears every other net."""

    def __init__(self, width):
        self.xs = np.round(np.arange(0, width + 1e-9, GRID), 6)
        self.ys = np.round(np.arange(0, tech.ROW_HEIGHT + 1e-9, GRID), 6)
        margin = EDGE_MARGIN + WIRE / 2
        self.inside = np.zeros((len(self.xs), len(self.ys)), bool)
        self.inside[(self.xs >= margin - 1e-9) & (self.xs <= width - margin + 1e-9), :] = True
        low = tech.VSS_RAIL[1] + tech.rule("M1_e") + WIRE / 2
        high = tech.VDD_RAIL[0] - tech.rule("M1_e") - WIRE / 2
        self.inside[:, (self.ys < low - 1e-9) | (self.ys > high + 1e-9)] = False

    def mask(self, region, grow, mode=0):
        """Grid points inside region grown by grow; mode 2 keeps the square corners of boxes."""
        marked = np.zeros(self.inside.shape, bool)
        grown = region.sized(nm(grow), nm(grow), mode) if grow else region
        if grow < 0:
            grown = region.merged().sized(nm(grow), nm(grow), mode)
        for polygon in grown.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            bounds = polygon.bbox()
            x1, x2 = bounds.left * tech.DBU, bounds.right * tech.DBU
            y1, y2 = bounds.bottom * tech.DBU, bounds.top * tech.DBU
            i1, i2 = np.searchsorted(self.xs, x1 - 1e-9), np.searchsorted(self.xs, x2 + 1e-9)
            j1, j2 = np.searchsorted(self.ys, y1 - 1e-9), np.searchsorted(self.ys, y2 + 1e-9)
            marked[i1:i2, j1:j2] = True
        return marked

    def search(self, free, sources, targets):
        """Cheapest path of grid points from a source to a target, bends weighted, or None."""
        from scipy import ndimage

        regions, _ = ndimage.label(free)
        reachable = set(np.unique(regions[sources & free])) & set(np.unique(regions[targets & free]))
        reachable.discard(0)
        if not reachable:
            return None
        target_points = np.argwhere(targets & free & np.isin(regions, list(reachable)))
        if not len(target_points):
            return None
        goals = set(map(tuple, target_points.tolist()))
        (x_low, y_low), (x_high, y_high) = target_points.min(axis=0), target_points.max(axis=0)

        # Flat indices and plain lists keep the inner loop off numpy; the order of the search is unchanged.
        nx, ny = free.shape
        open_cells = free.ravel().tolist()
        across = [int(max(x_low - i, 0, i - x_high)) for i in range(nx)]
        along = [int(max(y_low - j, 0, j - y_high)) for j in range(ny)]
        goal_cells = {i * ny + j for i, j in goals}

        heap = []
        best = {}
        counter = itertools.count()
        for i, j in map(tuple, np.argwhere(sources & free).tolist()):
            for direction in range(4):
                state = (i * ny + j) * 4 + direction
                best[state] = 0
                heapq.heappush(heap, (across[i] + along[j], next(counter), 0, state, None))
        parents = {}
        steps = ((1, 0), (0, 1), (-1, 0), (0, -1))
        while heap:
            _, _, cost, state, parent = heapq.heappop(heap)
            if state in parents:
                continue
            parents[state] = parent
            cell, direction = divmod(state, 4)
            i, j = divmod(cell, ny)
            if cell in goal_cells:
                path = []
                while state is not None:
                    path.append(divmod(state // 4, ny))
                    state = parents[state]
                return path[::-1]
            for turn, (di, dj) in enumerate(steps):
                ni, nj = i + di, j + dj
                if not (0 <= ni < nx and 0 <= nj < ny) or not open_cells[ni * ny + nj]:
                    continue
                step = cost + 1 + (BEND if turn != direction else 0)
                next_state = (ni * ny + nj) * 4 + turn
                if step < best.get(next_state, 1 << 60):
                    best[next_state] = step
                    heapq.heappush(heap, (step + across[ni] + along[nj], next(counter), step, next_state, state))
        return None

    def wires(self, path, width=WIRE):
        """Rectangles along a path, width wide, square ends."""
        region = db.Region()
        half = width / 2

        def direction(a, b):
            return (b[0] - a[0], b[1] - a[1])

        def segment(a, b):
            x1, x2 = sorted((self.xs[a[0]], self.xs[b[0]]))
            y1, y2 = sorted((self.ys[a[1]], self.ys[b[1]]))
            return box(x1 - half, y1 - half, x2 + half, y2 + half)

        start = 0
        for index in range(1, len(path)):
            last = index == len(path) - 1
            if last or direction(path[index - 1], path[index]) != direction(path[index], path[index + 1]):
                region += segment(path[start], path[index])
                start = index
        if len(path) == 1:
            region += segment(path[0], path[0])
        return region.merged()

    # TWO LAYERS
    def search_layers(self, free, free_upper, via_ok, sources, targets, costs, upper_targets=None):
        """Cheapest path from a Metal1 source to the net's Metal1 or Metal2 that may climb through Via1.

        Points are (layer, i, j), layer 0 for Metal1; costs gives the price of a step on each layer.
        """
        lower_points = np.argwhere(targets & free)
        upper_points = np.argwhere(upper_targets & free_upper) if upper_targets is not None else np.zeros((0, 2), int)
        if not len(lower_points) and not len(upper_points):
            return None
        goals = {(0, i, j) for i, j in lower_points.tolist()} | {(1, i, j) for i, j in upper_points.tolist()}
        target_points = np.concatenate([lower_points, upper_points])
        (x_low, y_low), (x_high, y_high) = target_points.min(axis=0), target_points.max(axis=0)

        # An inflated estimate finds a good path in far fewer expansions than the cheapest one would take.
        weight = GREED * min(min(layer) for layer in costs)

        def estimate(i, j):
            return weight * (max(x_low - i, 0, i - x_high) + max(y_low - j, 0, j - y_high))

        layers = (free, free_upper)
        heap = []
        best = {}
        counter = itertools.count()
        for i, j in map(tuple, np.argwhere(sources & free).tolist()):
            for direction in range(4):
                state = (0, i, j, direction)
                best[state] = 0
                heapq.heappush(heap, (estimate(i, j), next(counter), 0, state, None))
        parents = {}
        steps = ((1, 0), (0, 1), (-1, 0), (0, -1))
        expansions = 0
        while heap and expansions < SEARCH_LIMIT:
            _, _, cost, state, parent = heapq.heappop(heap)
            if state in parents:
                continue
            expansions += 1
            parents[state] = parent
            layer, i, j, direction = state
            if (layer, i, j) in goals:
                path = []
                while state is not None:
                    path.append(state[:3])
                    state = parents[state]
                return path[::-1]
            moves = []
            for turn, (di, dj) in enumerate(steps):
                ni, nj = i + di, j + dj
                if 0 <= ni < free.shape[0] and 0 <= nj < free.shape[1] and layers[layer][ni, nj]:
                    moves.append(((layer, ni, nj, turn), costs[layer][turn % 2] + (BEND if turn != direction else 0)))
            if via_ok[i, j] and layer == 1 and (0, i, j) in goals:
                moves.append(((0, i, j, direction), VIA))
            elif via_ok[i, j]:
                # A via leaves in a straight run of VIA_RUN steps, so that two vias of one net keep the Via1
                # space and a Metal2 piece its minimum area.
                other = layers[1 - layer]
                for turn, (di, dj) in enumerate(steps):
                    ni, nj = i + di * VIA_RUN, j + dj * VIA_RUN
                    if not (0 <= ni < free.shape[0] and 0 <= nj < free.shape[1]):
                        continue
                    if all(other[i + di * k, j + dj * k] for k in range(VIA_RUN + 1)):
                        moves.append(((1 - layer, ni, nj, turn), VIA + VIA_RUN * costs[1 - layer][turn % 2]))
            for next_state, price in moves:
                step = cost + price
                if step < best.get(next_state, 1 << 60):
                    best[next_state] = step
                    heapq.heappush(heap, (step + estimate(*next_state[1:3]), next(counter), step, next_state, state))
        return None

    def layered_wires(self, path):
        """Metal1 and Metal2 along a two-layer path, and the via centres."""
        lower, upper, vias = [], [], []
        run = [path[0]]
        for point in path[1:]:
            if point[0] != run[-1][0]:
                layer, i, j = run[-1]
                vias.append((self.xs[i], self.ys[j]))
                (lower if layer == 0 else upper).append([p[1:] for p in run])
                run = [(point[0], i, j), point]
            else:
                run.append(point)
        (lower if run[-1][0] == 0 else upper).append([p[1:] for p in run])
        metal1 = db.Region()
        for piece in lower:
            metal1 += self.wires(piece)
        metal2 = db.Region()
        for piece in upper:
            metal2 += self.wires(piece, UPPER_WIRE)
        return metal1.merged(), metal2.merged(), vias
