"""Layout flow on IHP SG13G2: laygo2 templates around the kit's SG13_dev PCells, SG13G2 grids, a
row-and-channel cell compiler, guard rings, and an exporter from laygo2 designs to klayout.db / GDS.

Coordinates are integer nanometres (the GDS database unit, 1 nm) throughout.
"""
