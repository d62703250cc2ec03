import klayout.db as db
import numpy as np

from brenka import tech
from brenka.route import maze as mz
from brenka.route.common import box

WIDTH = 4.8
COSTS = ((1, 3), (4, 1))


def _grid(maze, x1, y1, x2, y2):
    return maze.mask(box(x1, y1, x2, y2), 0)


def _setup(wall=True):
    maze = mz.Maze(WIDTH)
    free = maze.inside.copy()
    if wall:
        free &= ~_grid(maze, 2.3, 0.0, 2.5, 3.78)
    free_upper = maze.inside.copy()
    via_ok = maze.inside.copy()
    sources = _grid(maze, 0.9, 1.8, 1.0, 1.9)
    targets = _grid(maze, 3.8, 1.8, 3.9, 1.9)
    return maze, free, free_upper, via_ok, sources, targets


def test_metal1_wall_is_crossed_on_metal2_through_two_vias():
    maze, free, free_upper, via_ok, sources, targets = _setup()
    assert maze.search(free, sources, targets) is None
    path = maze.search_layers(free, free_upper, via_ok, sources, targets, COSTS)
    assert path is not None
    lower, upper, vias = maze.layered_wires(path)
    assert len(vias) == 2
    assert not upper.is_empty()
    assert (lower & box(2.39, 0.0, 2.41, 3.78)).is_empty()


def test_vias_of_a_path_keep_the_via1_space():
    maze, free, free_upper, via_ok, sources, targets = _setup()
    path = maze.search_layers(free, free_upper, via_ok, sources, targets, COSTS)
    (x1, y1), (x2, y2) = maze.layered_wires(path)[2]
    assert max(abs(x1 - x2), abs(y1 - y2)) >= mz.VIA_RUN * mz.GRID - 1e-9
    assert max(abs(x1 - x2), abs(y1 - y2)) >= tech.rule("V1_a") + tech.rule("V1_b") - 1e-9


def test_open_metal1_needs_no_via():
    maze, free, free_upper, via_ok, sources, targets = _setup(wall=False)
    path = maze.search_layers(free, free_upper, via_ok, sources, targets, COSTS)
    assert {layer for layer, _, _ in path} == {0}


def test_no_via_site_means_no_path_across_the_wall():
    maze, free, free_upper, via_ok, sources, targets = _setup()
    path = maze.search_layers(free, free_upper, np.zeros_like(via_ok), sources, targets, COSTS)
    assert path is None


def test_a_path_may_end_on_the_nets_metal2():
    maze, free, free_upper, via_ok, sources, _ = _setup()
    upper_targets = _grid(maze, 3.8, 1.8, 3.9, 1.9)
    path = maze.search_layers(free, free_upper, via_ok, sources, np.zeros_like(sources), COSTS,
                              upper_targets=upper_targets)
    assert path is not None and path[-1][0] == 1


def test_metal2_runs_across_the_row_and_metal1_along_it():
    maze, free, free_upper, via_ok, _, _ = _setup(wall=False)
    sources = _grid(maze, 2.4, 0.6, 2.5, 0.7)
    targets = _grid(maze, 2.4, 3.0, 2.5, 3.1)
    path = maze.search_layers(free, free_upper, via_ok, sources, targets, COSTS)
    lower, upper, vias = maze.layered_wires(path)
    assert upper.area() > lower.area()


def test_heal_fills_a_neck_and_a_notch():
    from brenka.router import heal
    neck = (box(0, 0, 1, 0.16) + box(0.4, 0.16, 0.53, 0.5) + box(0.3, 0.5, 0.7, 0.66)).merged()
    assert neck.width_check(tech.nm(0.16)).count()
    assert not heal(neck, 0.16, 0.18).width_check(tech.nm(0.16)).count()
    notch = (box(0, 0, 0.5, 0.16) + box(0.6, 0, 1.1, 0.16) + box(0, 0.16, 1.1, 0.4)).merged()
    assert notch.space_check(tech.nm(0.18)).count()
    assert not heal(notch, 0.16, 0.18).space_check(tech.nm(0.18)).count()
