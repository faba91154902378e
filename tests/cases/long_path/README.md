# Twenty-stage path

`long_path.v` is a gate-level design of two sg13g2_dfrbp_1 and a path of twenty logic stages between them, ten pairs of sg13g2_a221oi_1 (A1 on the path, A2 on the port `hi`, B1, B2 and C1 on `lo`) and sg13g2_nand2_1 (A on the path, B on `hi`). Every path net also feeds one more input of the next stage's kind on another instance (a221oi_1 B1 or nand2_1 B) and carries 2 fF of wire. The tests `WholePath.*` time it in the path deck and in column D at each corner.

The case holds the following files.

| file | contents | made by |
|---|---|---|
| `long_path.v`, `long_path.spef` | netlist, and each path net as 21.5 um of Metal2 (2 fF) with 20 ohm vias | `make_case.py` |
| `long_path.sdc` | clock and port delays | written for this case |

Both are made again by `python3 tests/cases/long_path/make_case.py`.
