# updrail

updrail generates a delay-based dual-rail precharge (DDPL) standard-cell library for the IHP SG13G2 process. Every cell is drawn on the project's own 5.04 um row template, with each NMOS group inside a ptap guard ring and each PMOS group inside an ntap guard ring. The package writes GDS and LEF for every cell, checks that every pin has a Metal1 and Metal2 track crossing of its own, and judges the guard rings, the spacing of the two rails' precharged nodes and the rails' Metal2 keep-out with its own deck, on every cell and on every instance of the routed block. inv_2, ddpl_nand2_1, ddpl_xor2_1, the converter cmos2ddpl_1 and the flip-flop ddpl_dff_1 are characterised in ngspice at both corners into Liberty and Verilog models, and a decode bench checks the order of discharge against truth tables kept apart from every generated view, and the flip-flop's stored value, setup and hold. A pin-coupling bench reads the extracted netlist of every DDPL cell and reports the largest coupling between two of its pins that carry different signals. The demonstrator block adder2_core, built from these cells, is placed and routed by OpenROAD and streamed to GDS for signoff's routed check. A block bench simulates the extracted adder2_core through all 16 operand pairs, decodes the order of discharge at its output ports and compares it with the arithmetic sum and with an event simulation of the block's Verilog. A rail-coupling bench reads the block's extracted netlist with its wires and reports the largest coupling between rails of two different DDPL signals, with the part that lies between pins of one cell. A margin bench simulates the extracted adder2_core on four vectors that hold its longest and shortest paths, at -40 °C and 125 °C, and reports the first late crossing less the last early crossing over every rail of its dual-rail signals. Two energy benches drive the extracted ddpl_nand2_1 and ddpl_xor2_1 through all 16 input transitions with balanced and unbalanced inv_2 loads, print the energy per cycle, NED and NSD beside the kit's sg13g2_nand2_1 and sg13g2_xor2_1, and recompute every figure from the raw supply currents with numpy. A critical-charge bench strikes every listed node of cmos2ddpl_1, ddpl_nand2_1 and ddpl_xor2_1, the delay line's stage outputs included, with a double-exponential current at every input vector, finds the least charge that upsets the cell's output rails by a bisection of seven steps up to 40 fC, and prints "no upset up to 40 fC" for a node that no charge in that range upsets.

## Commands

On a fresh machine, from the repository's root:

    make            # builds the virtual environment, every view of the cells, the routed block and the guard report
    make block      # writes adder2_core's netlists, places and routes it and streams its GDS
    make guard      # runs the guard deck on the cells and on the routed block, after make block
    make test       # unit tests, a rebuild from source, sign-off, and the pending list

`make test` is what `.ci/run` calls. Seven studies run outside CI. `make row-study` draws every cell on each candidate row height, runs signoff's drawn checks on each, and writes `doc/row_height.txt`. `make trim-study` draws the library with the converter at every trim of its delay line, runs signoff's drawn checks, the pin access check and the guard deck on each, and writes `doc/trim.txt`. `make delta-study` draws and extracts the converter for every trim of 2 to 4 delay-line stages, simulates its rail skew at both process corners, estimates t_crit of adder2's and adder2_core's deepest paths, chooses the stage count and trim, and writes `doc/delta.txt`. `make margin-study` rebuilds adder2_core in a copy of the project for each converter setting of `MARGIN_SETTINGS` and adds its margin at the slow corner to `build/margin/summary.txt`. `make kit-comparison` sets the committed Liberty beside the kit's and writes `doc/kit_comparison.txt`. `make hardening-study` adds capacitance on X and X_N of the extracted ddpl_nand2_1 until their critical charge reaches 10 fC at the slow corner, measures its cost in late-rail delay, energy, NED, NSD and area, and writes `doc/hardening.txt`; it exits with an error after writing the report when no capacitance of its sweep reaches the target. `make dff-study` simulates the flip-flop's three circuit forms as schematics at both corners, with D from the extracted converter, and writes `doc/dff_study.txt` with each form's decoding, energy per cycle part by part, arbiter separations, timing and size and the form it chooses; it exits with an error after writing the report when no form meets the flip-flop's rows, when the reference's data-dependent energy is not within a factor of two of its hand figure, or when delta_f and delta of its two kinds of run differ by more than 10 %. `--from-results` writes the report again from the results of the last run.

## Tools

The project needs these tools on PATH: `klayout`, `magic`, `netgen`, `ngspice`, `openroad`, `yosys`, `iverilog` and `signoff`, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python packages (klayout, lclayout, liberty-parser, numpy, pytest) are installed into `.venv` by `make`.

`signoff` is the project's sign-off command. `make test` runs `signoff run signoff/updrail.toml` whole. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which `make test` prints.

## Layout

The package is split by stage, and each stage imports only the stages above it in this table. Product code never imports a study.

| path | content |
|---|---|
| src/updrail/template.py | the row template loader, used by every stage |
| src/updrail/circuits/ | node lists, truth tables and the converter's schematic generator (`python3 -m updrail.circuits.delayline` writes `cells/cmos2ddpl_1.spice` and its node list `cells/cmos2ddpl_1.nodes.toml`) |
| src/updrail/layout/ | klayout.db drawing primitives and shared pieces, the ring pass, the drawers of the plain cells, the DDPL gates and the converter, the table of drawers (`updrail.layout.build`), the lclayout technology file and trial |
| src/updrail/views/ | the LEF writer and the pin access check |
| src/updrail/sim/ | the ngspice runner and the characteriser |
| src/updrail/models/ | the Liberty writer, Liberty reading through liberty-parser, the Verilog writer |
| src/updrail/block/ | the block description's reader, its Verilog and SPICE writer, the comparison of the routed netlist and the GDS stream |
| src/updrail/benches/ | the decode bench, the pin-coupling bench, the block bench, the block's rail-coupling bench, the block margin bench, the energy bench and its numpy recomputation (`energy_check`), the critical-charge bench (`qcrit`) |
| src/updrail/studies/ | the row-height, trim, coupling, delta, kit-comparison and hardening studies |
| rules/guard.py | the guard-ring, rail-spacing and keep-out deck (GR.1, GR.2, GR.3, RS.1, KO.1), run on the cells and on the routed block's instances by `make` and as signoff's bench `guard` |
| spec/template.toml | the row template values |
| cells/ | schematics, node lists, truth tables, the cell list, the arcs to characterise (`timing.toml`), the converter's stage count and trim with the delay stage and the trim load, and adder2_core's description (`adder2_core.toml`) with its generated SPICE netlist |
| flow/ | the OpenROAD script of adder2_core |
| lib/, verilog/ | committed Liberty (one library per corner) and Verilog models, written by `updrail.models.liberty` and `updrail.models.verilog`, and adder2_core's structural Verilog, written by `updrail.block.netlist` |
| lef/ | committed LEF, written by `updrail.views.lef` from the built GDS |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | specification, datasheet, design review, the guard deck's report and the reports of the row-height, trim, delta, kit-comparison and hardening studies |
| tests/ | unit tests, with their own inputs in tests/cases and the planted bugs of signoff's faults check in tests/faults |
