# ibdual

ibdual is a library of hardened voter and register cells for the IHP SG13G2 process, and the product block that uses them, a 16-bit self-voting DMR register slice for the configuration registers of a space payload controller. The cells are drawn by KLayout Python scripts from one rule table, checked with the kit's DRC and LVS decks, characterised with ngspice on their extracted netlists, and placed in rows of their own beside the kit's `sg13g2_stdcell` cells.

The library holds the cell template, `ibdual_inv_1`, `ibdual_tap_1`, the two voters `ibdual_maj3_1` and `ibdual_sv_1`, the hardened flip-flop `ibdual_dfrbpq_1` with DICE latches, and the fill cells `ibdual_fill_1` and `ibdual_fill_2` so far, with a routed test block that places every row cell in hybrid rows beside the kit's cells. The register slice `dmr_reg16` is routed in two variants from one RTL: with the kit's gates as voters, and with the ibdual voters. Each copy of the slice is placed in a band of its own, and the copies' spacing and the cycle-time terms of both variants are measured from the routed layout. The flip-flop's spacing bench, the guard gates and the hardened slice follow. What is not built or not met yet is listed in `signoff/pending`.

## Set-up

Two commands do all the work from a clean clone:

| command | what it does |
|---|---|
| `make` | builds every view of every cell under `build/` (GDS, LEF, extracted netlists, Liberty at the typical, slow and fast corners and Verilog), routes the test block in `build/cellblock/` and both variants of the slice in `build/dmr_reg16-kit/` and `build/dmr_reg16-ibdual/` |
| `make test` | runs the tests, the library's sign-off run `signoff run signoff/ibdual.toml`, the flip-flop's hand check of setup and removal, the slice's sign-off runs of both variants and the comparison of the two |

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed ones, and `make slice-doc` writes the comparison of the slice's variants into `doc/slice.rst`, both for a commit. `.ci/run` installs what the tests use and runs `make test`.

## Tools

| tool | use |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT` | rule deck values, device models, Magic set-up |
| KLayout Python module (`klayout`) | layout scripts |
| Magic | LEF abstracts |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the routed test block and the slice |
| Verilator | the slice's testbench, run by `signoff` |
| ngspice | characterisation |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, Liberty and arcs, spec rows and faults of the library, and function, logic, timing, layout and decks of the slice |
| pytest | tests of the project's own code |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list, which is not a sign-off, and no release is cut while `signoff/pending` holds a row.

## Repository

| folder | contents |
|---|---|
| `rules/` | the rule table, `sg13g2.toml` |
| `ibdual/` | Python package: rule table loader, cell template, characteriser with the flip-flop's searches, Liberty and Verilog writers, bench figures, the flip-flop's hand check, the copies' spacing, and the slice's checks, copy rule, timing paths and comparison |
| `layout/`, `cdl/`, `lef/`, `lib/`, `verilog/` | cell views |
| `benches/` | SPICE benches of the specification's rows, run by `signoff` |
| `rtl/` | the routed test block `cellblock.v`, the slice `dmr_reg16.v` and its voter mapping of each variant |
| `designs/` | the slice's design file for `signoff` |
| `sim/` | the slice's testbench |
| `flow/` | Magic script for LEF, flow configurations, hooks and SDC of the routed test block and the slice |
| `signoff/` | sign-off configuration, the specification's locked limits, pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | reference manual in reStructuredText |
