"""Placement and routing grids for SG13G2 (laygo2 OneDimGrid objects, nm).

- PLACE: 10 nm placement grid (every PCell edge in the kit is on 5 nm; the generators snap origins to 10).
- M2_V: vertical Metal2 stubs; they sit on the source/drain strip centres of the PCells, so their grid
  is the device's own finger pitch (l + 0.38 um) and only their minimum pitch is fixed here:
  M2.a 0.20 + M2.b 0.21 -> 0.41 um.
- M3_H: horizontal Metal3 net tracks of the routing channel: width 0.20, pitch 0.42 um
  (M3.a 0.20, M3.b 0.21, and Via2/Via3 0.19 with 0.005 side enclosure fit a 0.20 track).
- M4_V: vertical Metal4 distribution lines of a line of cells (bias, code, supplies): pitch 0.84 um
  (wide lines of 0.40 um need M4.e 0.24 um).
"""
import numpy as np
from laygo2.object.grid import OneDimGrid

PLACE = OneDimGrid(name="place", scope=[0, 10], elements=[0])
M2_MIN_PITCH = 410
M3_H = OneDimGrid(name="m3_h", scope=[0, 420], elements=[0])
M3_W = 200
M4_V = OneDimGrid(name="m4_v", scope=[0, 840], elements=[0])
M4_W = 400


def snap(v: int, grid=PLACE) -> int:
    """Round a coordinate up to the next point of a one-dimensional grid."""
    pitch = int(grid.range[1] - grid.range[0])  # scope of the grid
    return -(-int(v) // pitch) * pitch


# compact row cells (the line's): tracks on 0.63 um (0.43 um space) — at the 0.21 um minimum space the
# Magic deck's Metal3 sidewall coefficient gave ~0.2 fF/um to each neighbour, the largest part of a
# timing net's capacitance; 0.63 um cut the delay cell's extracted chain delay by 7 % (0.84 gained no more)
M3_H_COMPACT = OneDimGrid(name="m3_h_compact", scope=[0, 630], elements=[0])


def track_y(i: int, origin: int, grid=None) -> int:
    """Centre of M3 channel track i above a channel starting at `origin` (grid: M3_H unless given)."""
    return origin + int(np.asarray((grid or M3_H)[i]).ravel()[0])
