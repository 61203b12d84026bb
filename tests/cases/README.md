Records that the project writes itself for its tests: synthetic sine, ramp and transition records for the analysis library, and the servo cases.

The folder primitives holds, for every cell of the primitive library on each kit, its netlist and a digest of its shapes per layer. They were written by `python -m nyatile.cells.digest --kit KIT --out tests/cases/primitives/KIT` at commit cb36009, before the primitives were split into one module per family, and test_split.py holds every later build to them.
