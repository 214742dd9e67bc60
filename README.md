# Dapper

Dapper is a library of differential pass-transistor standard cells for SKY130 and an 8-bit adder macro built
from them. The pass networks are complementary pass-transistor logic on nfet_01v8, restored to full rail by
cross-coupled pfet_01v8 pairs, beside differential cascode voltage switch gates. The figure of merit is energy
per addition at 1.8 V, compared with the same adder synthesised from sky130_fd_sc_hd.

Every leaf layout is generated from a hand-written CDL netlist and a small parameter file. OR-Tools CP-SAT
orders the devices and shares their diffusion, the router joins each net on a grid of li1, poly contacts and
met1 straps, with z3 choosing one tree a net so that no two break a rule, and the result is written as a Magic
layout and a LEF abstract. The row template that both the generator and the tiler follow is
described in doc/template.rst.

## 1. Cells

The cells built so far are listed below with the files that describe them.

| Cell | Function | Schematic and parameters | Layout and abstract |
|---|---|---|---|
| dapper_xor2_1 | X = A xor B on both rails, four nfet_01v8 pass devices | cells/dapper_xor2_1.cdl, .toml | mag/dapper_xor2_1.mag, lef/dapper_xor2_1.lef |
| dapper_restore_1 | restores a pass pair with a cross-coupled pfet_01v8 pair and drives it through two inverters | cells/dapper_restore_1.cdl, .toml | mag/dapper_restore_1.mag, lef/dapper_restore_1.lef |
| dapper_carry_pass_1 | CO = P ? CI : G on both rails, four nfet_01v8 pass devices | cells/dapper_carry_pass_1.cdl, .toml | mag/dapper_carry_pass_1.mag, lef/dapper_carry_pass_1.lef |
| dapper_maj3_1 | X = maj(A, B, C) on both rails, a DCVS gate with cross-coupled pfet_01v8 loads and two output inverters | cells/dapper_maj3_1.cdl, .toml | mag/dapper_maj3_1.mag, lef/dapper_maj3_1.lef |
| dapper_keeper_1 | holds a pass pair at full rail with a cross-coupled pfet_01v8 pair alone; A and A_N are inputs to static timing | cells/dapper_keeper_1.cdl, .toml | mag/dapper_keeper_1.mag, lef/dapper_keeper_1.lef |
| dapper_to_dual_1 | X = A and X_N = !A from two inverters on VPWR and VGND; A drives gates only | cells/dapper_to_dual_1.cdl, .toml | mag/dapper_to_dual_1.mag, lef/dapper_to_dual_1.lef |
| dapper_tap_1 | n-well tap to VPWR and substrate tap to VGND, two sites wide | cells/dapper_tap_1.cdl, .toml | mag/dapper_tap_1.mag, lef/dapper_tap_1.lef |
| dapper_carry_buf_1 | restores the carry pair with a cross-coupled pfet_01v8 pair and drives CO and CO_N through two inverters; its carry pins lie on the template's carry column | cells/dapper_carry_buf_1.cdl, .toml | mag/dapper_carry_buf_1.mag, lef/dapper_carry_buf_1.lef |
| dapper_to_single_1 | X = A from an inverter on A_N; gate loads on A match the two rails | cells/dapper_to_single_1.cdl, .toml | mag/dapper_to_single_1.mag, lef/dapper_to_single_1.lef |

Every cell has Liberty for both sign-off corners in lib/ and a Verilog model in verilog/. Each output's function
reads the input rails that its timing arcs run from, so that a Verilog simulation with specify delays moves the
output at its arc's delay whichever rail of a pair moves first. The keeper's two pins are inputs with their
capacitance and no arc, so that static timing takes a kept node's slew from the cell that drives it. The tap's
Liberty holds its area and supply pins alone, so that a netlist which names it reads into Yosys and OpenROAD.
Neither cell has an output, so a block that synthesises or places them marks each instance to be kept, as the
keeper's datasheet describes. The datasheets in doc/datasheets/ compare the cells with the kit's.

The layouts, abstracts, Liberty and Verilog models are generated files. They are committed so that a change to
a generator shows in review, and sign-off checks that a rebuild reproduces them.

## 2. Commands

The project has two commands, both run from its root.

| Command | What it does |
|---|---|
| `make` | builds everything from source into build/: the generated layouts and abstracts, GDS streamed from them by Magic, the extracted netlists, Liberty at both corners, Verilog models and the first routed block, whose antenna count must be zero or stand on the pending list |
| `make test` | builds, runs pytest, then `signoff run signoff/dapper.toml` whole, then the second simulations of `python -m dapper.studies.crosscheck`, then prints signoff/pending |

The second simulations compare each kind of figure that signoff does not simulate again with a hand-written deck
of their own at tt, and write build/crosscheck/report.txt. They read the figures of the sign-off run that
`make test` has just made and the pass resistance study, which `make resistance` writes into
build/pass_resistance.txt. A comparison that misses its stated tolerance fails the test unless the pending list
holds it with both figures.

Six further targets are not part of the test. `make datasheets` rewrites the datasheets with
`python -m dapper.datasheets`, and their layout pictures, from the committed Liberty, the built GDS and the records
of runs in doc/datasheets/runs. `make sizing`
runs the sizing bench of the dual-rail converter and the keeper, about half an hour on one core, and the sizing
bench of the carry buffer's inverters, and writes their records there. `make single` runs the sizing bench of the output buffer, about three and a half minutes on one
core, and adds the extracted cell as drawn to its records. `make records` copies there the keeper's input
capacitance and the margin bench's output of the last sign-off run. `make study-fs` runs the restorer margin
bench in the kit's section fs at 1.6 V and 100 C, and `make study-cold` runs it in the section ss at 1.6 V and
-40 C. `python -m dapper.studies.windows --check` holds the addition window of every corner of the kit's Liberty, which
the same module keeps, to the rule that makes it.

`signoff` is the sign-off tool that the project needs. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which says
why each item is not met yet.

## 3. Package

The Python package follows the flow, one sub-package a stage, as the table below shows. The tests under tests/
keep the same folders.

| Path | Contents |
|---|---|
| dapper/netlist.py | the reader of a cell's CDL and parameter file, shared by the layout and the views |
| dapper/layout/ | the row template, device order by CP-SAT, the frame and the router with z3, geometry, the Magic and LEF writers, the tap writer and the `generate` command |
| dapper/simulation/ | ngspice in batch and as a shared library, the bench harness (stimulus, measures, supply energy by source, the log scan, batch runs of many variants) and the records of runs |
| dapper/views/ | characterisation, the Liberty writer and reader, logic functions and Verilog models |
| dapper/studies/ | the restorer margin bench, the pass resistance study, the three sizing benches, the keeper's input capacitance, the addition windows and the second simulations |
| dapper/datasheets/ | the datasheet pages, `python -m dapper.datasheets` |
| dapper/macro/ | the tiler of bit rows into blocks |

## 4. Tools

The commands use the tools below, found on PATH, with the sky130A kit under $PDK_ROOT.

| Tool | Use |
|---|---|
| signoff | every check of the library |
| Magic 8.3 with the sky130A technology | GDS from the generated layouts, extraction, DRC |
| netgen | LVS |
| KLayout | DRC with the kit's deck |
| ngspice | simulation of the extracted cells |
| Icarus Verilog | the Verilog models run with their specify delays |
| OpenROAD | placement and routing of blocks of the cells |
| Python 3.11 with ortools, z3-solver and the klayout module | the generator, the studies, GDS streaming of blocks and their tests, in a venv at .venv |

`bash .ci/run` makes the venv from requirements.txt, installs any Debian package that is missing, and then runs
`make test`.
