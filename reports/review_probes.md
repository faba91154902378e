# OpenSTA probes: arc without `when` and shared side states

Two short OpenSTA runs test two cases raised against the column rules of the plan (dapath architecture, section 8.1 Columns). Each run reads the kit's typical Liberty in place and a netlist of one cell whose pins are all driven from input ports, then prints the stage delay and output slew as each setting is added or removed.

## 1 Setup

Both runs share the settings below.

| item | value |
|---|---|
| OpenSTA | 3.1.0 (`sta -version`) |
| Liberty | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`, read in place |
| units | 1 ns, 1 pF (`report_units`) |
| input slew | 0.12 ns on every input port (`set_input_transition`) |
| load | 0.03 pF on port y (`set_load`), no wire capacitance |
| report | `report_checks -rise_from` and `-fall_from` the entry port, `-unconstrained -fields {slew cap} -digits 5` |

The commands below were run from the repository root. Both runs exited 0, and neither output holds a line containing "Warning" or "Error".

```
sta -version
sta -no_init -no_splash -exit tcl/probes/bare_arc.tcl
sta -no_init -no_splash -exit tcl/probes/shared_cell.tcl
```

| file | contents |
|---|---|
| `tcl/probes/design.tcl` | reads the kit Liberty and a probe netlist, sets the input slew and load |
| `tcl/probes/bare_arc.v` | module bare_arc, one sg13g2_a221oi_1 (U1) |
| `tcl/probes/bare_arc.tcl` | case 1, steps 0 and a to h |
| `tcl/probes/shared_cell.v` | module shared_cell, one sg13g2_nand2_1 (U5) |
| `tcl/probes/shared_cell.tcl` | case 2, steps 0 to 4 |

## 2 Case 1: the arc without `when`

### 2.1 Timing groups from C1 to Y

The kit Liberty holds six timing groups from C1 to Y of sg13g2_a221oi_1. Five carry a `when` (one for each side state in which C1 controls Y) and one carries none. The tables of the group without `when` are copies: its cell_rise and rise_transition equal those of `!A1 * !A2 * B1 * !B2`, and its cell_fall and fall_transition equal those of `A1 * !A2 * !B1 * !B2`, value for value. The table below gives every group at 0.12 ns and 0.03 pF by bilinear interpolation of the kit tables (ns).

| when | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| `A1 * !A2 * !B1 * !B2` | 0.31567 | 0.15046 | 0.35414 | 0.12183 |
| `!A1 * A2 * !B1 * !B2` | 0.30363 | 0.15008 | 0.34442 | 0.11658 |
| `!A1 * !A2 * B1 * !B2` | 0.31822 | 0.15051 | 0.35231 | 0.12181 |
| `!A1 * !A2 * !B1 * B2` | 0.30668 | 0.15010 | 0.34323 | 0.11658 |
| `!A1 * !A2 * !B1 * !B2` | 0.25658 | 0.14988 | 0.27453 | 0.11671 |
| none | 0.31822 | 0.15046 | 0.35231 | 0.12183 |

The side state A1 = A2 = B1 = B2 = 0 is used. It is the slowest state in neither direction, and its cell_rise (C1 falling, Y rising) is 61.6 ps below that of the group without `when`. The cell_fall values of all six groups lie within 0.7 ps, so the rising output is the direction that tells the groups apart.

### 2.2 Interpolation of the chosen state

index_1 is the input transition and index_2 the output load. The point lies between 0.0966 and 0.174 ns and between 0.0234 and 0.039 pF, which gives the fractions

- slew fraction x = (0.12 - 0.0966) / (0.174 - 0.0966) = 0.0234 / 0.0774 = 0.30233
- load fraction y = (0.03 - 0.0234) / (0.039 - 0.0234) = 0.0066 / 0.0156 = 0.42308

The four corners of each table of state `!A1 * !A2 * !B1 * !B2`, and of the cell_rise of the group without `when` for comparison, are these (ns).

| table | 0.0966 ns, 0.0234 pF | 0.0966 ns, 0.039 pF | 0.174 ns, 0.0234 pF | 0.174 ns, 0.039 pF |
|---|---|---|---|---|
| cell_rise, chosen state | 0.208110 | 0.298238 | 0.241837 | 0.333089 |
| cell_fall, chosen state | 0.122669 | 0.160115 | 0.157589 | 0.201392 |
| cell_rise, no `when` | 0.260180 | 0.374490 | 0.292247 | 0.406441 |

The interpolation runs along the load first, then along the slew.

| table | at 0.0966 ns | at 0.174 ns | result |
|---|---|---|---|
| cell_rise, chosen state | 0.208110 + 0.42308 × 0.090128 = 0.246241 | 0.241837 + 0.42308 × 0.091252 = 0.280444 | 0.246241 + 0.30233 × 0.034203 = 0.256581 |
| cell_fall, chosen state | 0.122669 + 0.42308 × 0.037446 = 0.138512 | 0.157589 + 0.42308 × 0.043803 = 0.176121 | 0.138512 + 0.30233 × 0.037609 = 0.149882 |
| cell_rise, no `when` | 0.260180 + 0.42308 × 0.114310 = 0.308542 | 0.292247 + 0.42308 × 0.114194 = 0.340560 | 0.308542 + 0.30233 × 0.032018 = 0.318222 |

### 2.3 Results

Each step adds to or removes from the settings of the step before it, in one session. The table gives what `report_checks` printed at U1/Y (ns) and the state `report_edges -from U1/C1 -to U1/Y` gave the group without `when`.

| step | settings in force | Y rise delay | Y rise slew | Y fall delay | Y fall slew | group without `when` |
|---|---|---|---|---|---|---|
| 0 | none | 0.31822 | 0.43667 | 0.15051 | 0.21903 | enabled |
| a | `set_case_analysis 0` on a1, a2, b1, b2 | 0.25658 | 0.43667 | 0.14988 | 0.21903 | Disabled by constant |
| b | a, and the four other conditional edges disabled | 0.25658 | 0.43667 | 0.14988 | 0.21903 | Disabled by constant |
| c | b, and the edge without `when` disabled | 0.25658 | 0.43667 | 0.14988 | 0.21903 | Disabled by constraint, constant |
| d | c, and U1 arcs from A1, A2, B1, B2 to Y disabled | 0.25658 | 0.27453 | 0.14988 | 0.11671 | Disabled by constraint, constant |
| e | d, with the four other conditional edges enabled again | 0.25658 | 0.35414 | 0.14988 | 0.12183 | Disabled by constraint, constant |
| f | no case analysis, side-pin arcs and the four other conditional edges disabled | 0.31822 | 0.35231 | 0.15046 | 0.12183 | enabled |
| g | a, and `set_disable_timing -from C1 -to Y` on the lib cell | no path | | no path | | Disabled by constraint, constant |
| h | a, and the four other conditional timing groups of the lib cell disabled | 0.25658 | 0.43667 | 0.14988 | 0.21903 | Disabled by constant |

Step 0 is the largest over all six groups (0.31822 rise from the group without `when` and from `!A1 * !A2 * B1 * !B2`, 0.15051 fall from `!A1 * !A2 * B1 * !B2`). In steps a to e and h the delays equal the interpolated values of the chosen state, 0.256581 and 0.149882 ns, to the printed digits. In step g `report_edges` marks all six groups "Disabled by constraint" and both reports print "No paths found."

### 2.4 Disabling one timing group

`set_disable_timing -from C1 -to Y [get_lib_cells sg13g2_a221oi_1]` disables every timing group between the two pins (step g) and has no option that names one group. One group is disabled by passing its own object to `set_disable_timing`. The instance edges come from `get_timing_edges -from U1/C1 -to U1/Y` and were picked by their `cond` method (steps b to f). The lib timing groups come from `get_timing_edges -of_objects [get_lib_cells sg13g2_a221oi_1]`, a list nested one level deep, and were picked by their `when` method (step h). The lib route applies to every instance of the cell. Both `cond` and `when` are methods of OpenSTA's Tcl objects, not SDC.

### 2.5 Verdict

Case 1 does not hold in OpenSTA 3.1.0. With the side state set by `set_case_analysis` alone, OpenSTA marks the group without `when` "Disabled by constant" and reports the chosen state's delay (0.25658 ns against 0.31822 ns for the slowest state). Disabling the other conditional groups and the group without `when` changes no delay. The group without `when` carries the delay only when no `when` evaluates true, as in step f without case analysis.

The output slew behaves otherwise. It stays the largest over every arc into Y, including arcs disabled by constant. With the side state alone it is 0.43667 ns, and it drops only when the arcs from the side pins are disabled (step d). With those disabled but the other conditional groups enabled it is 0.35414 ns, the rise_transition of `A1 * !A2 * !B1 * !B2` (step e). Only with both sets disabled does it equal the chosen state's 0.27453 ns. The disabling that section 8.1 prescribes is therefore needed for the slews, not for the delays.

## 3 Case 2: one cell on two paths

### 3.1 Results

Path 1 enters U5 at A and needs B = 1, and path 2 enters at B and needs A = 1. The table gives what `report_checks` printed at U5/Y (ns), in one session in the order shown.

| step | case analysis in force | from a, Y fall | from a, Y rise | from b, Y fall | from b, Y rise |
|---|---|---|---|---|---|
| 0 | none | 0.20425 | 0.15936 | 0.20220 | 0.16340 |
| 1 | a = 1, b = 1 | no path | no path | no path | no path |
| 2 | b = 1 | 0.20425 | 0.15936 | not run | not run |
| 3 | a = 1 (after `unset_case_analysis` on b) | not run | not run | 0.20220 | 0.16340 |
| 4 | none (after `unset_case_analysis` on a) | 0.20425 | 0.15936 | 0.20220 | 0.16340 |

In step 1 `report_constant U5` printed Y 0, A 1 and B 1, and all four reports printed "No paths found." The Y slews were 0.18516 ns falling and 0.14495 ns rising in every step that printed a path. The timing groups of sg13g2_nand2_1 carry no `when`, so the delays under case analysis equal those of step 0.

### 3.2 Verdict

Case 2 holds. The side states of two paths through one cell cannot stand together, because each path's entry pin is the other's side pin and a constant on it removes the path. Setting one path's state, reporting that path and removing the state with `unset_case_analysis` before the next times each path, within one session, and leaves the session as it was (step 4 equals step 0).
