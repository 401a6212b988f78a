# Orvane

Logic-style cells on the IHP SG13G2 open PDK, drawn by our own generator and
compared after real extraction: does complementary CMOS still beat
pass-transistor styles at 1.2 V? Every cell is an xschem schematic, generated
into a pitch-matched slice by a Magic Tcl generator or painted by it as a
drawn row cell (Metal1 pins, no Metal2, at the kit's density; `docs/pipeline.md`,
'Drawn row cells'), signed off with the kit's
KLayout DRC and netgen LVS, simulated on its extracted netlist, delivered with
LEF, Liberty, Verilog and a datasheet beside `sg13g2_stdcell`, and placed and
routed in a block with OpenROAD.

## Two commands

On a fresh `chip` machine (tools on PATH, `PDK_ROOT` pointing at the kits):

```sh
make          # build every cell, its views, the logic-style study, the block and the reports
make test     # rebuild and re-verify everything, prove each check with planted faults
```

`make test` first checks every tool it runs (each with its version) and the
kit, then ends with a table per check and the line `N passed, M failed, K
undecided` (a check that could not decide: a missing tool, file or section,
an unparsed line, a crash); its exit status is non-zero when anything failed
or could not decide. `.ci/run` runs it with an empty
HOME, after installing from Debian what a fresh machine may lack (tcl8.6,
make, git, time, tar, gzip) and setting `FLOW_HOME` to the image's
`/opt/orfs/flow` when unset. Both commands set `PDK=ihp-sg13g2` themselves
(the machine exports another kit; `make PDK=...` on the command line names
another, and a kit folder that is missing stops make before it builds
anything) and run in parallel on all cores. The one package not on the machine, matplotlib for the
energy-delay plot of `make`, is installed by the Makefile into `build/venv`.

## Targets and releases

`tests/cases/targets.txt` lists the figures the library aims at (area and
energy-delay against the kit's cells, the gate's own work: the ngspice time
points it simulated, held to a budget that keeps it within 60 minutes on two
cores), each with the result file and key it is computed from on every run
and the reference of its bound, and one row per deliverable not built yet
(the RCA8 macros' views, the accumulators and their energy per accumulate,
the full-adder techmap, the 14T adders in the block, the second gate set,
the drives), each counting what this run lacks. `make test` prints, before
its last line, `figures not yet met:` and one line per open row (or `none`);
an unmet row does not fail the gate, a figure that could not be computed
does. `make release VERSION=x.y.z` runs the gate and, only when it passed and
no row is open, writes `build/release/orvane-x.y.z.tar.gz` (every view of
`dist/` with the version in its header) and tags `vx.y.z`; otherwise it
refuses with the list.

## Reports and a clean tree

`make` writes the reports and datasheets into `build/` and copies each over
the committed one (`reports/`, `dist/datasheets/`) when it differs; they
hold no run times (those go to the build log), so a run on current sources
leaves `git status` clean. `make test` writes only into `build/` and fails
when the sign-off report, the block report or a datasheet differs from this
run's. The other reports need runs only `make` affords: **run `make` and
commit what it rewrites before committing a change to their inputs** (`git
status` must be clean after it). `reports/slices/` keeps, unchanged, the
reports as they stood while every cell was a generated slice; the logic-style
and gcd reports set a drawn cell's figures beside them.

## The specification's values

`tests/cases/spec.txt` holds every value the specification and the kit fix
(supplies, corners and temperatures, leakage at 100 C, devices and L, the
slice height, thresholds and table index, limits, the re-simulation
tolerance, the blocks' SDC values and derates, corner/RC pairs), each with
its source; `make test` reads each one where the flow uses it and fails on
any difference ([docs/pipeline.md](docs/pipeline.md), "The specification's values").

## What you get

| where | what |
|---|---|
| `dist/lib/orvane_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | Liberty, characterized by our own ngspice runs on the extracted cells, the kit's corner names; every `when` is a simulated condition, every pin's capacitance measured; dual-rail cells are `dont_use` (instantiate them by hand) |
| `dist/lef/orvane.lef`, `dist/verilog/orvane.v` | abstracts on the kit's CoreSite; functional models with `specify` |
| `dist/datasheets/` | one page per cell |
| `reports/logic-styles.md` | the answer: styles ranked by energy and EDP after extraction, tt/ss at 1.20 V +-10 %, kit cells beside; each drawn cell beside its figures as a generated slice, and whether the drawing, rather than the style, moved a ranking |
| `reports/leakage.md` | standby leakage of every MUX2 style per input vector at 100 C, corners tt, ss and ff; the stack-leakage model against ngspice ([docs/leakage.md](docs/leakage.md)) |
| `reports/signoff.md`, `reports/block.md` | sizes and sign-off per cell; the routed accumulator in figures |
| `reports/gcd.md` | ORFS's own gcd synthesized by Yosys/ABC onto our single-rail cells, routed and signed off, against the same design on the kit alone |
| `reports/pin-access.md` | OpenROAD's pin access to every cell in four orientations at every site/track offset; Via1 landings per pin from the Metal2 tracks, the kit's cells beside |
| `reports/rca8.md` | the 8-bit ripple-carry macros: eight slices of the best complementary-CMOS and the best pass-transistor full adder tiled by abutment, their sign-off, carry-propagate delay and energy per add after extraction at tt/ss 1.20 V +-10 %, the random check |
| `reports/kit-findings.md` | the kit's own cells (`sg13g2_stdcell`) through our flow: DRC, both LVS tools, abutment, LEF, and our characterization against the kit's Liberty |

## Cell names

`orv_<function>_<style>_<sizing>`, for example `orv_xor2_cpl_le`:

| part | values |
|---|---|
| function | `xor2`, `mux2`, `mux2i` (inverting MUX2), `fa` (full adder, `C` carry-in, `Co` carry-out) |
| style | `cmos` complementary CMOS, `tg` CMOS with transmission (pass) gates, `cpl` complementary pass-transistor logic, `dpl` double pass-transistor logic, `mirror` 28-transistor mirror adder, `serf` 10-transistor static energy recovery adder (SERF; does not work on SG13G2: `dont_use`), `14t` 14-transistor XOR / transmission-gate adder |
| sizing | `min` every W at 0.15 um; `le` logical effort against a reference inverter (Wn 0.24, Wp 0.36 um) |

Dual-rail cells (`cpl`, `dpl`) have every input and output with its complement
(`A`/`An`, `Y`/`Yn`). All devices are `sg13_lv_nmos`/`sg13_lv_pmos`, L = 0.13 um.

## Where things are (one folder per stage)

| folder | stage |
|---|---|
| `cells/<function>_<style>/` | xschem schematics (`orv_*_min.sch`, `orv_*_le.sch`) and the placement recipe of one style; `cells/functions.tcl` the logic of each function |
| `cells/rca8/` | the RCA8 macro's schematic (`rca8.sch`, eight calls of the full-adder symbol `rca8/fa.sym`, each taking the chosen slice's schematic; open it with `XSCHEM_USER_LIBRARY_PATH=cells`) |
| `macros/` | the macros: the choice of slice from the EDP ranking (`choose.tcl`), the schematic's netlist (`netlist.tcl`), the Magic Tcl tiler (`tile.tcl`) |
| `tech/slice.tcl` | the slice template: every height, rail, track and rule number ([docs/slice-template.md](docs/slice-template.md)) |
| `gen/` | the Magic Tcl generator: netlist + recipe -> plan, route, shapes, painted slice |
| `signoff/` | extraction, netgen LVS, the kit's KLayout DRC over all slices and the abutment array, planted faults; the same flow over the kit's own cells |
| `bench/` | ngspice benches on the extracted netlists, the logic-style report |
| `views/` | characterization and the Liberty, LEF, Verilog and datasheet writers |
| `block/` | the accumulator: its netlist writer and OpenROAD-flow-scripts set-up; the set-up of ORFS's gcd on our cells and on the kit alone (`block/gcd.mk`) |
| `tests/` | the gate: checkers, summary, fault table and test inputs (`tests/cases/`); designs taken from elsewhere, with their licence (`tests/fixtures/`) |

Everything `make` builds goes to `build/` (git-ignored): GDS, `.mag`,
extraction, DRC and LVS databases, waveforms, the routed block.
[docs/pipeline.md](docs/pipeline.md) tells how the stages work and how to add a cell.

## Tools

Used as installed: xschem, Magic, netgen, KLayout (with the kit's
`run_drc.py`/`run_lvs.py`), ngspice with the kit's OSDI models,
OpenROAD-flow-scripts, OpenSTA, Yosys, Icarus Verilog. No tool named by the
specification was replaced.
