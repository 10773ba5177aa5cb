# ----------------------------------------------------------------------------
# route_bench.py    thirty nets on a 100 x 100 routing grid
# ----------------------------------------------------------------------------
"""Routes 30 nets of two to four pins, drawn with a fixed seed on the nodes of
a 100 x 100 grid of each kit, and prints the time, tracks and cuts used.

    build/venv/bin/python doc/studies/route_bench.py
"""

import random
import sys
import time

import klayout.db as db

from mould_stim import kits, route

NETS = 30
SIZE = 100
SEED = 2023


def bench(name):
    kit = kits.get(name)
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("bench")
    router = route.Router(layout, cell, kit)
    pitch = router.stack.pitch * kit.dbu
    draw = random.Random(SEED)

    # pins three nodes apart, so no two pads meet
    taken = set()
    for number in range(NETS):
        for _ in range(draw.choice((2, 2, 3, 4))):
            while True:
                column, row = draw.randrange(0, SIZE, 3), draw.randrange(0, SIZE, 3)
                if (column, row) not in taken:
                    break
            taken.add((column, row))
            metal = draw.choice((router.stack.vertical, router.stack.horizontal))
            router.add_node(f"N{number}", column * pitch, row * pitch, metal)

    start = time.process_time()
    result = router.route((0, 0, (SIZE - 1) * pitch, (SIZE - 1) * pitch))
    seconds = time.process_time() - start
    print(f"{name:7s} {NETS} nets, {len(taken)} pins on {SIZE} x {SIZE}: "
          f"{seconds:.2f} s, {result.edges} grid edges, {result.wire:.1f} um of track, "
          f"{result.vias} cuts, {len(result.rips)} rip-ups")


if __name__ == "__main__":
    for name in sys.argv[1:] or ("sky130", "sg13g2"):
        bench(name)
