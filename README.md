# Orvane

Logic-style cells on the IHP SG13G2 open PDK, drawn by our own generator and
compared after real extraction: does complementary CMOS still beat
pass-transistor styles at 1.2 V?  Every cell is an xschem schematic, generated
into a pitch-matched slice by a Magic Tcl generator, signed off with the kit's
KLayout DRC and netgen LVS, simulated on its extracted netlist, and delivered
with LEF, Liberty, Verilog and a datasheet beside `sg13g2_stdcell`.

## Two commands

On a fresh `chip` machine (tools on PATH, `PDK_ROOT` pointing at the kits):

```sh
make          # build every cell, its views and the reports
make test     # rebuild and re-verify everything, prove each check with planted faults
```

`make test` ends with a table per check and the line `N passed, M failed`;
its exit status is non-zero when anything failed. `.ci/run` runs it.
Both commands set `PDK=ihp-sg13g2` themselves (the machine exports another
kit) and run in parallel on all cores.

## Cell names

`orv_<function>_<style>_<sizing>`, for example `orv_xor2_cpl_le`:

| part | values |
|---|---|
| function | `xor2`, `mux2`, `mux2i` (inverting MUX2), `fa` (full adder) |
| style | `cmos` complementary CMOS, `tg` CMOS with transmission (pass) gates, `cpl` complementary pass-transistor logic, `dpl` double pass-transistor logic, `mirror` 28-transistor mirror adder |
| sizing | `min` every W at 0.15 um unless the topology needs more to work; `le` logical effort against a reference inverter (Wn 0.24, Wp 0.36 um) |

All devices are `sg13_lv_nmos`/`sg13_lv_pmos`, L = 0.13 um.

## Where things are (one folder per stage)

| folder | stage |
|---|---|
| `cells/<function>_<style>/` | xschem schematics (`orv_*_min.sch`, `orv_*_le.sch`) and the placement recipe of one style |
| `tech/slice.tcl` | the slice template: every height, rail, track and rule number ([docs/slice-template.md](docs/slice-template.md)) |
| `gen/` | the Magic Tcl generator: netlist + recipe -> planned, routed, painted slice |
| `signoff/` | extraction, netgen LVS, the kit's KLayout DRC over all slices and the abutment array, planted faults |
| `tests/` | the gate: result records, the summary, fault table (`tests/cases/`) |
| `reports/` | short generated tables (`signoff.md`, ...) |

Everything `make` builds goes to `build/` (git-ignored): GDS, `.mag`,
extraction, DRC databases, simulation output.

## Tools

Used as installed: xschem, Magic, netgen, KLayout (with the kit's
`run_drc.py`), ngspice with the kit's OSDI models, OpenROAD/OpenSTA, Yosys,
Icarus Verilog. No tool named by the mission was replaced.
