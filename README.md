# updrail

updrail generates a delay-based dual-rail precharge (DDPL) standard-cell library for the IHP SG13G2 process. Every cell is drawn on the project's own 5.04 um row template, with each NMOS group inside a ptap guard ring and each PMOS group inside an ntap guard ring. The package writes GDS and LEF for every cell and checks that every pin has a Metal1 and Metal2 track crossing of its own; Liberty, Verilog models, benches and a routed demonstrator block follow in later releases.

## Commands

On a fresh machine, from the repository's root:

    make            # builds the virtual environment and every view of the cells
    make test       # unit tests, a rebuild from source, sign-off, and the pending list

`make test` is what `.ci/run` calls. `make row-study` repeats the row-height study outside CI: it draws every cell on each candidate row height, runs signoff's drawn checks on each, and writes `doc/row_height.txt`.

## Tools

The project needs these tools on PATH: `klayout`, `magic`, `netgen`, `ngspice`, `openroad`, `yosys`, `iverilog` and `signoff`, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python packages (klayout, lclayout, pytest) are installed into `.venv` by `make`.

`signoff` is the project's sign-off command. `make test` runs `signoff run signoff/updrail.toml` whole. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which `make test` prints.

## Layout

| path | content |
|---|---|
| src/updrail/ | template loader, klayout.db drawer, ring pass, LEF writer, pin access check, lclayout trial, studies |
| spec/template.toml | the row template values |
| cells/ | schematics, node lists and the cell list |
| lef/ | committed LEF, written by updrail.lef from the built GDS |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | specification, datasheet, design review and the row-height study's report |
| tests/ | unit tests, with their own inputs in tests/cases |
