# Nine-cell chain

`chain.v` is a gate-level design of eight sg13g2_dfrbp_1 and a chain of nine cells (sg13g2_a221oi_1, sg13g2_nor3_2, sg13g2_mux2_2 and sg13g2_xor2_1, three times) from the register `launch` to the register `capture`. Six further registers drive the side inputs. The test `LongChain.NineCellsSettleBeforeTheLaunchAtSlow` builds the deck of its path from a falling Q and runs it at slow_1p08V_125C with the committed library.

## 1 Files

The case holds the following files.

| file | contents | made by |
|---|---|---|
| `chain.v`, `chain.sdc` | design and constraints | written for this case |
| `placed.spef` | placement SPEF | `tcl/place.tcl` in OpenROAD |
| `timed_path.txt` | the one timed path from `launch/Q`, 2.208 ns at `capture/D` | `tcl/paths.tcl` in OpenSTA, path 4 of 25 kept |
| `no_arrival.txt`, `negative_arrival.txt` | garbled timed paths | written for `LaunchGap.TimedPathsWithoutAnArrivalAreRefused` |

## 2 Commands

Both scripts take their inputs from the environment, as `dapath place` and `dapath paths` set them. They were run from the repository root with the library of record at slow_1p08V_125C and the layer RC that `dapath place` writes to `build/place/layer_rc.tcl`.

    lib=lib/slow_1p08V_125C/dapath_sg13g2_slow_1p08V_125C.lib
    lef=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
    DAPATH_TECH_LEF=$lef/sg13g2_tech.lef DAPATH_CELL_LEF=$lef/sg13g2_stdcell.lef \
    DAPATH_LIBERTY=$lib DAPATH_NETLIST=tests/cases/chain/chain.v DAPATH_TOP=chain \
    DAPATH_SDC=tests/cases/chain/chain.sdc DAPATH_LAYER_RC=build/place/layer_rc.tcl DAPATH_OUT=out \
        openroad -threads 1 -no_init -no_splash -exit tcl/place.tcl
    DAPATH_LIBERTY=$lib DAPATH_NETLIST=out/placed.v DAPATH_TOP=chain \
    DAPATH_SDC=tests/cases/chain/chain.sdc DAPATH_SPEF=out/placed.spef \
    DAPATH_KINDS="sg13g2_nand2_1 sg13g2_a221oi_1 sg13g2_xor2_1 sg13g2_mux2_2 sg13g2_nor3_2 sg13g2_buf_8" \
    DAPATH_OUT=out sta -no_init -no_splash -exit tcl/paths.tcl

`repair_design` added no sg13g2_buf_8, and the core is 37.44 by 34.02 um with 17 instances.
