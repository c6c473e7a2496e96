# updrail

updrail generates a delay-based dual-rail precharge (DDPL) standard-cell library for the IHP SG13G2 process. Every cell is drawn on the project's own 6.30 um row template, with each NMOS group inside a ptap guard ring and each PMOS group inside an ntap guard ring. The package writes GDS and LEF for every cell; Liberty, Verilog models, benches and a routed demonstrator block follow in later releases.

## Commands

On a fresh machine, from the repository's root:

    make            # builds the virtual environment and every view of the cells
    make test       # unit tests, a rebuild from source, sign-off, and the pending list

`make test` is what `.ci/run` calls.

## Tools

The project needs these tools on PATH: `klayout`, `magic`, `netgen`, `ngspice`, `openroad`, `yosys`, `iverilog` and `signoff`, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python packages (klayout, lclayout, pytest) are installed into `.venv` by `make`.

`signoff` is the project's sign-off command. `make test` runs `signoff run signoff/updrail.toml` whole. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which `make test` prints.

## Layout

| path | content |
|---|---|
| src/updrail/ | template loader, klayout.db drawer, ring pass, LEF writer, lclayout trial |
| spec/template.toml | the row template values |
| cells/ | schematics, node lists and the cell list |
| lef/ | committed LEF, written by updrail.lef from the built GDS |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | specification, datasheet and design review |
| tests/ | unit tests |
